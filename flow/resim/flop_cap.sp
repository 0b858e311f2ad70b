* APRON re-simulation of a D flip-flop's input capacitances (a template
* written as source; flow/resim/flopbench.py fills in the dollar fields).
* Separate from the characteriser: two instances of the extracted
* tb_<cell>, every charge integrated by ngspice's own .meas statements below.
* Nothing here comes from the Liberty file under test: the pins are the
* specification's [library.flops] entry (data ${D_PIN}, clock ${CK_PIN},
* reset ${RB_PIN}, output ${Q_PIN}).
*
* Every edge is a linear ramp whose ${SLEW_LO_PCT}-${SLEW_HI_PCT} % part lasts ${SLEW} ns (full
* ramp ${RAMP} ns), the table's least input transition; load ${CL} pF on each
* ${Q_PIN}, the table's least load. A pin's capacitance over an edge is the charge
* its source delivers over the edge's window, divided by VDD.
* Instance k (the definitions of the library header: D's capacitance while
* ${CK_PIN} = 1): reset (${RB_PIN} = 0, ${CK_PIN} = 1, ${D_PIN} = 0) at the
* operating point, released at ${T_REL} ns. ${D_PIN} rises at ${T_DR} ns (${CK_PIN} = 1:
* the master holds; window ${W_D} ns); ${CK_PIN} falls at ${T_CF} ns (the master takes
* ${D_PIN} = 1; window ${W_D} ns); ${CK_PIN} rises at ${T_CR} ns, ${Q_PIN} rises (window ${W_Q} ns);
* ${D_PIN} falls at ${T_DF} ns (${CK_PIN} = 1; window ${W_D} ns).
* Instance r: reset with ${CK_PIN} = 0, ${D_PIN} = 1 at the operating point, released;
* ${CK_PIN} rises at ${T_RCK} ns and falls (1 clocked in, ${CK_PIN} = 0); ${RB_PIN} falls at
* ${T_RF} ns, ${Q_PIN} falls (window ${W_Q} ns); ${RB_PIN} rises at ${T_RR} ns, ${Q_PIN} stays 0
* (window ${W_D} ns).
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 reltol=1e-4 method=gear
.include ${NETLIST}

VSUP vdd 0 DC ${VDD}
${INSTANCES}

.tran 10p ${TSTOP}n 0 ${TMAX}p

* ---- instance k: D's edges while CLK = 1, CLK's edges ----
.meas tran k_qd_r INTEG i(VD_k) FROM=${T_DR}n TO=${T_DR_W}n
.meas tran k_qc_f INTEG i(VCK_k) FROM=${T_CF}n TO=${T_CF_W}n
.meas tran k_qc_r INTEG i(VCK_k) FROM=${T_CR}n TO=${T_CR_W}n
.meas tran k_qd_f INTEG i(VD_k) FROM=${T_DF}n TO=${T_DF_W}n
.meas tran k_vq_0 FIND v(q_k) AT=${T_CR}n
.meas tran k_vq_1 FIND v(q_k) AT=${T_DF}n
.meas tran k_vq_2 FIND v(q_k) AT=${T_END}n
* ---- instance r: RESET_B's edges, CLK = 0 ----
.meas tran r_qr_f INTEG i(VRB_r) FROM=${T_RF}n TO=${T_RF_W}n
.meas tran r_qr_r INTEG i(VRB_r) FROM=${T_RR}n TO=${T_RR_W}n
.meas tran r_vq_0 FIND v(q_r) AT=${T_RF}n
.meas tran r_vq_1 FIND v(q_r) AT=${T_RR}n
.meas tran r_vq_2 FIND v(q_r) AT=${T_END}n
.end
