* asnear paper bench: ${cell} at the ${kit} ${process} corner
* Each input is driven by the kit's ${driver} from an ideal ramp, and the output drives the
* kit's ${fanout} (fanout 4). Bench cells stay nominal in every sample.
${models}
.include ${netlist}

* supply
vdd vdd 0 ${vdd}

* ramp sources and driving inverters
${sources}
${drivers}

* cell under test
xdut ${dut_nodes} ${cell}

* fanout-4 load
${loads}

.option ${options}
