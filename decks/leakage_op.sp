* erleak leakage operating points, process corner ${process}
* Every cell has its own sources, all at 0 V until the cell is made live by alter.
.lib "${models}" ${process}

${subcircuits}
.option ${options}
.temp ${temp}

${cells}
.end
