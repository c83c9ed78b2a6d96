* erleak peer, ${title}
* One instance of each of the circuit's cells per input state, each on sources of its own. Every source
* is written DC V PWL(0 0 1n V): an op solves at V, and a transient starts from 0 V.
${models}
${subcircuits}
.option ${options}
.temp ${temp}

${instances}
.end
