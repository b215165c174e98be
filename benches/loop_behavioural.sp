yucquadspine settling run: behavioural line, divider and detectors around the logic
* This is the settling run of the specification's two-run form. Behavioural blocks stand
* in for the line, the offset DAC, the divider and both detectors, by design, with every
* delay fitted to the corner's block benches through the model input file.
* benches/loop_behavioural.py writes loop_params.spice, the three tables and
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
ain [ref rst_n ref_ok] [ref_d rst_n_d ref_ok_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

aloop [ref_d rst_n_d ref_ok_d]
+ [ck0_d tap90_d tap180_d tap270_d tap360_d clk_logic_d win_d decision_d decision0_d locked_d preset_ok_d] loop
.model loop d_cosim simulation="ivlng" sim_args=["loop_behavioural.vvp"] delay=1e-12

* out of the co-simulation, every output through the same bridge
aout [ck0_d tap90_d tap180_d tap270_d tap360_d clk_logic_d win_d decision_d decision0_d locked_d preset_ok_d]
+ [ck0 tap90 tap180 tap270 tap360 clk_logic win decision decision0 locked preset_ok] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15
+ t_rise=30p t_fall=30p

.save v(ref) v(ck0) v(tap360) v(locked) v(preset_ok)
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
esave none
run
write loop_behavioural.raw v(ref) v(ck0) v(tap360) v(locked) v(preset_ok)
rusage time
rusage tranpoints
.endc
.end
