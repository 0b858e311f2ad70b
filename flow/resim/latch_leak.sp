* APRON re-simulation of a D latch's leakage per state (a template written
* as source; flow/resim/latchbench.py fills in the dollar fields). One instance of
* the extracted tb_<cell> per (D, G, Q) state a positive latch can hold
* (G = 1 forces Q = D): D and G at their levels, the storage nodes given a
* .nodeset at the state's stored value, then one operating point. Printed:
* Q's level and the current drawn from each instance's supply. Nothing here
* comes from the Liberty file under test.
*
* cell:   ${CELL}
* corner: ${CORNER}, cornerMOShv.lib ${MODEL}, VDD ${VDD} V, ${TEMP} C
.lib cornerMOShv.lib ${MODEL}
.temp ${TEMP}
.option tnom=27
.include ${NETLIST}

${INSTANCES}

.control
op
${PRINTS}
.endc
.end
