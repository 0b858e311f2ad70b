* APRON re-simulation of one input pin's capacitance in every state the cell
* can hold (a template written as source; flow/resim/capbench.py fills in the
* dollar fields, and one block of flow/resim/pin_cap_edge.sp per edge).
* Separate from the characteriser: one instance of the extracted tb_<cell> per
* edge, every charge integrated by ngspice's own .meas statements. Nothing
* here comes from the Liberty file under test: the pins and states are the
* specification's (${SOURCE_OF_PINS}).
*
* Pin under test: ${PIN}. States: ${STATE_TEXT}.
* In each state ${PIN} moves to its other level at ${T_EDGE} ns (rises from
* every state where it is 0, falls from every state where it is 1): one
* instance each, all instances' edges at the same times.
${STIMULUS}
*
* Every edge is a linear ramp whose ${SLEW_LO_PCT}-${SLEW_HI_PCT} % part lasts ${SLEW} ns (full
* ramp ${RAMP} ns), the specification's least input transition ([liberty]
* slew_index_ns[0]); each output carries ${CL} pF, its least load
* (load_index_pf[0]). An edge's capacitance is the charge its pin's source
* delivers from the edge's start to ${SETTLE} ns after its full ramp
* (${T_EDGE} to ${T_END} ns), divided by VDD: on a rising edge the charge drawn,
* on a falling edge the charge returned. The output's level is read at the
* edge's start (the state reached) and at the window's end.
*
* Time step: ngspice's local truncation error control (reltol 1e-4, trtol
* ${TRTOL}, Gear integration), largest step ${TMAX} ps.
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 reltol=1e-4 trtol=${TRTOL} method=gear
.include ${NETLIST}

VSUP vdd 0 DC ${VDD}

${EDGES}

.tran 10p ${TSTOP}n 0 ${TMAX}p
.end
