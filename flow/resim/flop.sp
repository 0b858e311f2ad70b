* APRON re-simulation bench of a D flip-flop with an active-low reset (a
* template written as source; flow/resim/flopbench.py fills in the dollar
* fields and the instances). Separate from the characteriser: three
* instances of the extracted tb_<cell>, every figure measured by ngspice's
* own .meas statements below. Nothing here comes from the Liberty file under
* test: the pins are the specification's [library.flops] entry (data
* ${D_PIN}, clock ${CK_PIN}, reset ${RB_PIN}, output ${Q_PIN}).
*
* Every instance starts in reset (${RB_PIN} = 0 at the operating point) and
* is released before its first clock edge.
* Instance c: ${D_PIN} = 1; ${CK_PIN} rises at ${TA} ns (${Q_PIN} rises); ${CK_PIN} falls,
* ${D_PIN} falls, ${CK_PIN} rises at ${TB} ns (${Q_PIN} falls).
* Instances r0, r1: 1 clocked in, then ${CK_PIN} low (r0) or high (r1) while
* ${RB_PIN} falls at ${TR} ns (${Q_PIN} falls).
* Each instance has its own supply (VSUP_c, VSUP_r0, VSUP_r1). Energy of a
* window (flow/resim/flopbench.py): VDD times the charge drawn from the
* instance's supply over the window (printed here), less C_load * VDD times
* ${Q_PIN}'s rise over the window when ${Q_PIN} rises, less the static power of the
* window's final state (the leakage bench, flop_leak.sp) times the window.
* The edges under test are linear ramps whose ${SLEW_LO_PCT}-${SLEW_HI_PCT} % part lasts
* ${SLEW} ns (full ramp ${RAMP} ns). Load ${CL} pF on each ${Q_PIN}.
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 reltol=1e-4 method=gear
.include ${NETLIST}

${INSTANCES}

.tran 10p ${TSTOP}n 0 ${TMAX}p

* ---- CLK rising, Q rising (instance c) ----
.meas tran ck_vq_0 FIND v(q_c) AT=${TA}n
.meas tran ck_dly_r TRIG v(ck_c) VAL=${VMID} TD=${TA}n RISE=1 TARG v(q_c) VAL=${VMID} TD=${TA}n RISE=1
.meas tran ck_slw_r TRIG v(q_c) VAL=${VLO} TD=${TA}n RISE=1 TARG v(q_c) VAL=${VHI} TD=${TA}n RISE=1
.meas tran ck_vq_r FIND v(q_c) AT=${TA_W}n
.meas tran ck_qs_r INTEG i(VSUP_c) FROM=${TA}n TO=${TA_W}n
* ---- CLK rising, Q falling ----
.meas tran ck_dly_f TRIG v(ck_c) VAL=${VMID} TD=${TB}n RISE=1 TARG v(q_c) VAL=${VMID} TD=${TB}n FALL=1
.meas tran ck_slw_f TRIG v(q_c) VAL=${VHI} TD=${TB}n FALL=1 TARG v(q_c) VAL=${VLO} TD=${TB}n FALL=1
.meas tran ck_vq_f FIND v(q_c) AT=${TB_W}n
.meas tran ck_vq_fb FIND v(q_c) AT=${TB}n
.meas tran ck_qs_f INTEG i(VSUP_c) FROM=${TB}n TO=${TB_W}n
* ---- RESET_B falling, Q falling, clock low (r0) ----
.meas tran r0_vq_0 FIND v(q_r0) AT=${TR}n
.meas tran r0_dly TRIG v(rb_r0) VAL=${VMID} TD=${TR}n FALL=1 TARG v(q_r0) VAL=${VMID} TD=${TR}n FALL=1
.meas tran r0_slw TRIG v(q_r0) VAL=${VHI} TD=${TR}n FALL=1 TARG v(q_r0) VAL=${VLO} TD=${TR}n FALL=1
.meas tran r0_vq FIND v(q_r0) AT=${TR_W}n
.meas tran r0_qs INTEG i(VSUP_r0) FROM=${TR}n TO=${TR_W}n
* ---- RESET_B falling, Q falling, clock high (r1) ----
.meas tran r1_vq_0 FIND v(q_r1) AT=${TR}n
.meas tran r1_dly TRIG v(rb_r1) VAL=${VMID} TD=${TR}n FALL=1 TARG v(q_r1) VAL=${VMID} TD=${TR}n FALL=1
.meas tran r1_slw TRIG v(q_r1) VAL=${VHI} TD=${TR}n FALL=1 TARG v(q_r1) VAL=${VLO} TD=${TR}n FALL=1
.meas tran r1_vq FIND v(q_r1) AT=${TR_W}n
.meas tran r1_qs INTEG i(VSUP_r1) FROM=${TR}n TO=${TR_W}n
.end
