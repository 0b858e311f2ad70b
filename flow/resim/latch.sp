* APRON re-simulation bench of a D latch (a template written as source;
* flow/resim/latchbench.py fills in the dollar fields). Separate from the
* characteriser: two instances of the extracted tb_<cell>, every figure
* measured by ngspice's own .meas statements below. Nothing here comes from
* the Liberty file under test: the pins are the specification's
* [library.latches] entry (data ${D_PIN}, enable ${G_PIN}, output ${Q_PIN}).
*
* Instance T (transparent): ${G_PIN} held at VDD; ${D_PIN} rises at ${TA} ns and
* falls at ${TB} ns, a linear ramp whose ${SLEW_LO_PCT}-${SLEW_HI_PCT} % part lasts
* ${SLEW} ns (full ramp ${RAMP} ns); ${Q_PIN} follows: rises at A, falls at B.
* Instance E (enable): from a written 0 (${G_PIN} = 1, ${D_PIN} = 0 at the
* operating point) ${G_PIN} falls at ${EF1} ns, ${D_PIN} rises at ${ED1} ns (full ramp
* ${DRAMP} ns), ${G_PIN} rises at ${EA} ns: ${Q_PIN} rises. ${G_PIN} falls at ${EF2} ns,
* ${D_PIN} falls at ${ED2} ns, ${G_PIN} rises at ${EB} ns: ${Q_PIN} falls. ${G_PIN}'s edges
* have the same ramp as ${D_PIN}'s in instance T.
* Load ${CL} pF on each ${Q_PIN}. Each window lasts ${W} ns from its edge's start.
* Energy of a window: VDD times the charge from the instance's supply over
* the window, less VDD * (mean supply current over the window's last
* ${STATIC} ns) * window, less C_load * VDD^2 when Q rises. The input pins'
* capacitances are judged by the capacitance bench (flow/resim/pin_cap.sp),
* in every state.
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 reltol=1e-4 method=gear
.include ${NETLIST}

VSUPT vddt 0 DC ${VDD}
VGT gt 0 DC ${VDD}
VDT dt 0 DC 0 PWL(0 0 ${TA}n 0 ${TA_END}n ${VDD} ${TB}n ${VDD} ${TB_END}n 0 ${TSTOP}n 0)
CLT qt 0 ${CL}p
XT ${PORTS_T} tb_${CELL}

VSUPE vdde 0 DC ${VDD}
VGE ge 0 DC ${VDD} PWL(0 ${VDD} ${EF1}n ${VDD} ${EF1_END}n 0 ${EA}n 0 ${EA_END}n ${VDD} ${EF2}n ${VDD} ${EF2_END}n 0 ${EB}n 0 ${EB_END}n ${VDD} ${TSTOP}n ${VDD})
VDE de 0 DC 0 PWL(0 0 ${ED1}n 0 ${ED1_END}n ${VDD} ${ED2}n ${VDD} ${ED2_END}n 0 ${TSTOP}n 0)
CLE qe 0 ${CL}p
XE ${PORTS_E} tb_${CELL}

.tran 10p ${TSTOP}n 0 ${TMAX}p

* ---- D to Q, transparent: edge A (D rising, Q rising) ----
.meas tran dq_dly_a TRIG v(dt) VAL=${VMID} RISE=1 TARG v(qt) VAL=${VMID} RISE=1
.meas tran dq_slw_a TRIG v(qt) VAL=${VLO} RISE=1 TARG v(qt) VAL=${VHI} RISE=1
.meas tran dq_qs_a INTEG i(VSUPT) FROM=${TA}n TO=${TA_W}n
.meas tran dq_is_a AVG i(VSUPT) FROM=${TA_WS}n TO=${TA_W}n
.meas tran dq_vq_a FIND v(qt) AT=${TA_W}n
.meas tran dq_e_a PARAM='-${VDD}*dq_qs_a + ${VDD}*dq_is_a*${W}e-9 - ${LOADE}'
* ---- edge B (D falling, Q falling) ----
.meas tran dq_dly_b TRIG v(dt) VAL=${VMID} FALL=1 TARG v(qt) VAL=${VMID} TD=${TB}n FALL=1
.meas tran dq_slw_b TRIG v(qt) VAL=${VHI} TD=${TB}n FALL=1 TARG v(qt) VAL=${VLO} TD=${TB}n FALL=1
.meas tran dq_qs_b INTEG i(VSUPT) FROM=${TB}n TO=${TB_W}n
.meas tran dq_is_b AVG i(VSUPT) FROM=${TB_WS}n TO=${TB_W}n
.meas tran dq_vq_b FIND v(qt) AT=${TB_W}n
.meas tran dq_e_b PARAM='-${VDD}*dq_qs_b + ${VDD}*dq_is_b*${W}e-9'

* ---- G rising to Q: edge A (Q rising) ----
.meas tran gq_dly_a TRIG v(ge) VAL=${VMID} TD=${EA}n RISE=1 TARG v(qe) VAL=${VMID} TD=${EA}n RISE=1
.meas tran gq_slw_a TRIG v(qe) VAL=${VLO} TD=${EA}n RISE=1 TARG v(qe) VAL=${VHI} TD=${EA}n RISE=1
.meas tran gq_qs_a INTEG i(VSUPE) FROM=${EA}n TO=${EA_W}n
.meas tran gq_is_a AVG i(VSUPE) FROM=${EA_WS}n TO=${EA_W}n
.meas tran gq_vq_a FIND v(qe) AT=${EA_W}n
.meas tran gq_e_a PARAM='-${VDD}*gq_qs_a + ${VDD}*gq_is_a*${W}e-9 - ${LOADE}'
* Q before each G rising edge: D's change during hold is not followed
.meas tran gq_vq_ha FIND v(qe) AT=${EA}n
.meas tran gq_vq_hb FIND v(qe) AT=${EB}n
* ---- edge B (Q falling) ----
.meas tran gq_dly_b TRIG v(ge) VAL=${VMID} TD=${EB}n RISE=1 TARG v(qe) VAL=${VMID} TD=${EB}n FALL=1
.meas tran gq_slw_b TRIG v(qe) VAL=${VHI} TD=${EB}n FALL=1 TARG v(qe) VAL=${VLO} TD=${EB}n FALL=1
.meas tran gq_qs_b INTEG i(VSUPE) FROM=${EB}n TO=${EB_W}n
.meas tran gq_is_b AVG i(VSUPE) FROM=${EB_WS}n TO=${EB_W}n
.meas tran gq_vq_b FIND v(qe) AT=${EB_W}n
.meas tran gq_e_b PARAM='-${VDD}*gq_qs_b + ${VDD}*gq_is_b*${W}e-9'
.end
