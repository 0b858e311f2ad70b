* APRON re-simulation of a D flip-flop's leakage per state (a template
* written as source; flow/resim/flopbench.py fills in the dollar fields).
* One instance of the extracted tb_<cell> per (${CK_PIN}, ${D_PIN}, ${RB_PIN}, ${Q_PIN}) state
* the specification's flip-flop can hold (${RB_PIN} = 0 forces ${Q_PIN} = 0), each with its
* own supply: the inputs at their levels, the storage nodes of spec
* [flop.nodes.<cell>] given a .nodeset at the value the state fixes (with
* ${RB_PIN} = 1: the slave holds ${Q_PIN}, the master ${D_PIN} while ${CK_PIN} = 0 and ${Q_PIN}
* while ${CK_PIN} = 1; with ${RB_PIN} = 0 the slave holds 0 and the master is left to
* the solver), then one operating point. Printed: ${Q_PIN}'s and each storage
* node's level and the current drawn from each instance's supply. Nothing
* here comes from the Liberty file under test.
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27 itl1=${ITL1}
.include ${NETLIST}

${INSTANCES}

.control
op
${PRINTS}
.endc
.end
