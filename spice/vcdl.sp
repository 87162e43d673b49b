* =============================================================================
* vcdl.sp                  delay line: eight stages, tap buffers, t8 dummies
* =============================================================================
* Leaf cells (vcdl_stage, tapbuf, combiner) are included by the deck that uses
* this file.

.subckt vcdl t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn vbpd vbnd b0 b1 vdd vss

* ---------------------------------------------------------------------------- stages
xst1 t0 t1 vbp vbn b0 b1 vdd vss vcdl_stage
xst2 t1 t2 vbp vbn b0 b1 vdd vss vcdl_stage
xst3 t2 t3 vbp vbn b0 b1 vdd vss vcdl_stage
xst4 t3 t4 vbp vbn b0 b1 vdd vss vcdl_stage
xst5 t4 t5 vbp vbn b0 b1 vdd vss vcdl_stage
xst6 t5 t6 vbp vbn b0 b1 vdd vss vcdl_stage
xst7 t6 t7 vbp vbn b0 b1 vdd vss vcdl_stage
xst8 t7 t8 vbp vbn b0 b1 vdd vss vcdl_stage

* ---------------------------------------------------------------------------- tap buffers
xtb0 t0 p0 vdd vss tapbuf
xtb1 t1 p1 vdd vss tapbuf
xtb2 t2 p2 vdd vss tapbuf
xtb3 t3 p3 vdd vss tapbuf
xtb4 t4 p4 vdd vss tapbuf
xtb5 t5 p5 vdd vss tapbuf
xtb6 t6 p6 vdd vss tapbuf
xtb7 t7 p7 vdd vss tapbuf
xtb8 t8 p8 vdd vss tapbuf

* ---------------------------------------------------------------------------- t8 dummies
* The dummy stage's output is loaded like a tap so that its input sees the
* same Miller charge as every other stage input. It runs on its own bias leg,
* so that its switching, which coincides with stage 1's in lock, does not
* reach vbp and vbn.
xdst t8 t9 vbpd vbnd b0 b1 vdd vss vcdl_stage
xdtb t9 p9 vdd vss tapbuf
cw_t9 t9 vss 5f

* Dummy combiner on t8. A tap sees one combiner inverter whatever the other
* inputs do, so only its first input is used.
xdcb t8 vss vss vss vss vss vss vss dcb vdd vss combiner
cw_dcb dcb vss 2f

* ---------------------------------------------------------------------------- wires
* 0.1 fF per um of estimated route, 2 fF at least
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t5 t5 vss 5f
cw_t6 t6 vss 5f
cw_t7 t7 vss 5f
cw_t8 t8 vss 5f
cw_p0 p0 vss 10f
cw_p1 p1 vss 2f
cw_p2 p2 vss 10f
cw_p3 p3 vss 10f
cw_p4 p4 vss 2f
cw_p5 p5 vss 10f
cw_p6 p6 vss 2f
cw_p7 p7 vss 2f
cw_p8 p8 vss 10f
cw_p9 p9 vss 2f
.ends vcdl
