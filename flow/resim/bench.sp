* APRON re-simulation bench (a template written as source; flow/resim/resim.py
* fills in the dollar fields). Separate from the characteriser: one instance of the
* extracted tb_<cell>, every figure measured by ngspice's own .meas
* statements below. Nothing here comes from the Liberty file under test.
*
* Input: linear ramp, its ${SLEW_LO_PCT}-${SLEW_HI_PCT} % part lasting the
* table's input transition (${SLEW} ns, full ramp ${RAMP} ns); output load
* ${CL} pF to VSS. Edge A: input rises at ${TA} ns. Edge B: input falls at
* ${TB} ns. Each edge owns a window of ${W} ns from its start. Output A
* moves ${DIR_A} at edge A and ${DIR_B} at edge B (the sense that the
* specification's function of the cell gives).
* Each window's energy: VDD times the charge from VSUP over the window, less
* VDD * (mean supply current over the window's last ${STATIC} ns) * window,
* less C_load * VDD^2 when the output rises. The input pin's capacitance is
* judged by the capacitance bench (flow/resim/pin_cap.sp), in every state.
*
* cell:   ${CELL}, input ${IN_PIN}, output ${OUT_PIN}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 reltol=1e-4 method=gear
.include ${NETLIST}

VSUP vdd 0 DC ${VDD}
VIN in 0 DC 0 PWL(0 0 ${TA}n 0 ${TA_END}n ${VDD} ${TB}n ${VDD} ${TB_END}n 0 ${TSTOP}n 0)
CL out 0 ${CL}p
XDUT ${PORTS} tb_${CELL}

.tran 10p ${TSTOP}n 0 ${TMAX}p

* ---- edge A (input rising) ----
.meas tran dly_a TRIG v(in) VAL=${VMID} RISE=1 TARG v(out) VAL=${VMID} ${DIR_A}=1
.meas tran slw_a TRIG v(out) VAL=${VFIRST_A} ${DIR_A}=1 TARG v(out) VAL=${VSECOND_A} ${DIR_A}=1
.meas tran qs_a INTEG i(VSUP) FROM=${TA}n TO=${TA_W}n
.meas tran is_a AVG i(VSUP) FROM=${TA_WS}n TO=${TA_W}n
.meas tran vout_a FIND v(out) AT=${TA_W}n
.meas tran e_a PARAM='-${VDD}*qs_a + ${VDD}*is_a*${W}e-9 - ${LOADE_A}'

* ---- edge B (input falling) ----
.meas tran dly_b TRIG v(in) VAL=${VMID} FALL=1 TARG v(out) VAL=${VMID} TD=${TB}n ${DIR_B}=1
.meas tran slw_b TRIG v(out) VAL=${VFIRST_B} TD=${TB}n ${DIR_B}=1 TARG v(out) VAL=${VSECOND_B} TD=${TB}n ${DIR_B}=1
.meas tran qs_b INTEG i(VSUP) FROM=${TB}n TO=${TB_W}n
.meas tran is_b AVG i(VSUP) FROM=${TB_WS}n TO=${TB_W}n
.meas tran vout_b FIND v(out) AT=${TB_W}n
.meas tran e_b PARAM='-${VDD}*qs_b + ${VDD}*is_b*${W}e-9 - ${LOADE_B}'

* Leakage of each input state: is_a (input high) and is_b (input low), the
* mean supply current over the last ${STATIC} ns of each window.
.end
