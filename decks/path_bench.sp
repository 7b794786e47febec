* asnear path bench: ${design} mapped onto ${library} at the ${kit} ${process} corner
* Every cell of the mapped netlist as the kit's transistor netlist. The path's first input ramps
* from the ideal source; every other input is held at the level that sensitises the path.
${models}
.include ${netlist}

* supply
vdd vdd 0 ${vdd}

* inputs
${sources}

* the mapped netlist
${instances}

* output loads
${loads}

.option ${options}
