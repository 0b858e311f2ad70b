* ---- edge ${K}: ${PIN} ${DIR} in state ${STATE} (${OUT_PIN} ${OUT_BEFORE} before, ${OUT_AFTER} after) ----
${SOURCES}
X${K} ${PORTS} tb_${CELL}
CL${K} ${OUT_NODE} 0 ${CL}p
.meas tran qp${K} INTEG i(${PIN_SOURCE}) FROM=${T_EDGE}n TO=${T_END}n
.meas tran cp${K} PARAM='${SIGN}qp${K}/${VDD}'
.meas tran vb${K} FIND v(${OUT_NODE}) AT=${T_EDGE}n
.meas tran va${K} FIND v(${OUT_NODE}) AT=${T_END}n
