* asnear table bench: ${cell} at the ${kit} ${process} corner
* Ideal ramps on the inputs and a capacitor on each output, as Liberty's tables assume.
* Ramps, loads, supply and temperature are altered per deck.
${models}
.include ${netlist}

* supply
vdd vdd 0 ${vdd}

* inputs
${sources}

* cell under test
xdut ${dut_nodes} ${cell}

* loads
${loads}

.option ${options}
