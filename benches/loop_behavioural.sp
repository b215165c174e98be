yucquadspine loop on behavioural line, divider and detector around the logic
* This is the one deck where behavioural blocks stand in for the line, the
* divider and the detector, by design: it closes the loop on the real logic
* through the co-simulation plumbing that the transistor loop reuses.
* benches/loop_behavioural.py writes loop_params.spice, the line table and
* loop_behavioural.vvp into the run folder and runs this deck there.

.include loop_params.spice

* reference, held low during the preset, then real edges through 50 ohm
vref ref_source 0 pulse(0 1.8 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_source ref 50
* ref_buf input and wire, estimate
cref ref 0 100f

vrst rst_n 0 1.8
vrefok ref_ok 0 1.8

* into the co-simulation
ain [ref tap360 rst_n ref_ok] [ref_d tap360_d rst_n_d ref_ok_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

aloop [ref_d tap360_d rst_n_d ref_ok_d]
+ [tap90_d tap180_d tap270_d tap360_q clk_logic_d win_d decision_d locked_d preset_ok_d] loop
.model loop d_cosim simulation="ivlng" sim_args=["loop_behavioural.vvp"] delay=1e-12

* out of the co-simulation
aout [tap90_d tap180_d tap270_d tap360_q clk_logic_d win_d decision_d locked_d preset_ok_d]
+ [tap90 tap180 tap270 tap360 clk_logic win decision locked preset_ok] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15
+ t_rise=30p t_fall=30p

* detector input, estimate
ctap tap360 0 20f

.save v(ref) v(tap360) v(locked) v(preset_ok)
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
esave none
run
write loop_behavioural.raw v(ref) v(tap360) v(locked) v(preset_ok)
.endc
.end
