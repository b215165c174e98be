* yucquadspine spine: four repeater chains on met3, taps at lanes 0 to 3
* wire per 150 um lane pitch, minimum-width met3 from the flow's RC table: 0.215 fF/um and
* 0.157 ohm/um, so 23.5 ohm and 32 fF as two pi sections; the last repeater drives a 5 fF stub
.subckt spine ck0 ck90 ck180 ck270 l0c0 l0c90 l0c180 l0c270 l1c0 l1c90 l1c180 l1c270 l2c0 l2c90 l2c180 l2c270 l3c0 l3c90 l3c180 l3c270 vdd vss

* 0 deg chain
x0_0 ck0 s0_0 l0c0 vdd vss spine_rep
c0_0a s0_0 vss 8f
r0_0a s0_0 s0_0m 11.75
c0_0m s0_0m vss 16f
r0_0b s0_0m s0_0e 11.75
c0_0b s0_0e vss 8f
x0_1 s0_0e s0_1 l1c0 vdd vss spine_rep
c0_1a s0_1 vss 8f
r0_1a s0_1 s0_1m 11.75
c0_1m s0_1m vss 16f
r0_1b s0_1m s0_1e 11.75
c0_1b s0_1e vss 8f
x0_2 s0_1e s0_2 l2c0 vdd vss spine_rep
c0_2a s0_2 vss 8f
r0_2a s0_2 s0_2m 11.75
c0_2m s0_2m vss 16f
r0_2b s0_2m s0_2e 11.75
c0_2b s0_2e vss 8f
x0_3 s0_2e s0_3 l3c0 vdd vss spine_rep
c0_3a s0_3 vss 5f

* 90 deg chain
x90_0 ck90 s90_0 l0c90 vdd vss spine_rep
c90_0a s90_0 vss 8f
r90_0a s90_0 s90_0m 11.75
c90_0m s90_0m vss 16f
r90_0b s90_0m s90_0e 11.75
c90_0b s90_0e vss 8f
x90_1 s90_0e s90_1 l1c90 vdd vss spine_rep
c90_1a s90_1 vss 8f
r90_1a s90_1 s90_1m 11.75
c90_1m s90_1m vss 16f
r90_1b s90_1m s90_1e 11.75
c90_1b s90_1e vss 8f
x90_2 s90_1e s90_2 l2c90 vdd vss spine_rep
c90_2a s90_2 vss 8f
r90_2a s90_2 s90_2m 11.75
c90_2m s90_2m vss 16f
r90_2b s90_2m s90_2e 11.75
c90_2b s90_2e vss 8f
x90_3 s90_2e s90_3 l3c90 vdd vss spine_rep
c90_3a s90_3 vss 5f

* 180 deg chain
x180_0 ck180 s180_0 l0c180 vdd vss spine_rep
c180_0a s180_0 vss 8f
r180_0a s180_0 s180_0m 11.75
c180_0m s180_0m vss 16f
r180_0b s180_0m s180_0e 11.75
c180_0b s180_0e vss 8f
x180_1 s180_0e s180_1 l1c180 vdd vss spine_rep
c180_1a s180_1 vss 8f
r180_1a s180_1 s180_1m 11.75
c180_1m s180_1m vss 16f
r180_1b s180_1m s180_1e 11.75
c180_1b s180_1e vss 8f
x180_2 s180_1e s180_2 l2c180 vdd vss spine_rep
c180_2a s180_2 vss 8f
r180_2a s180_2 s180_2m 11.75
c180_2m s180_2m vss 16f
r180_2b s180_2m s180_2e 11.75
c180_2b s180_2e vss 8f
x180_3 s180_2e s180_3 l3c180 vdd vss spine_rep
c180_3a s180_3 vss 5f

* 270 deg chain
x270_0 ck270 s270_0 l0c270 vdd vss spine_rep
c270_0a s270_0 vss 8f
r270_0a s270_0 s270_0m 11.75
c270_0m s270_0m vss 16f
r270_0b s270_0m s270_0e 11.75
c270_0b s270_0e vss 8f
x270_1 s270_0e s270_1 l1c270 vdd vss spine_rep
c270_1a s270_1 vss 8f
r270_1a s270_1 s270_1m 11.75
c270_1m s270_1m vss 16f
r270_1b s270_1m s270_1e 11.75
c270_1b s270_1e vss 8f
x270_2 s270_1e s270_2 l2c270 vdd vss spine_rep
c270_2a s270_2 vss 8f
r270_2a s270_2 s270_2m 11.75
c270_2m s270_2m vss 16f
r270_2b s270_2m s270_2e 11.75
c270_2b s270_2e vss 8f
x270_3 s270_2e s270_3 l3c270 vdd vss spine_rep
c270_3a s270_3 vss 5f
.ends spine
