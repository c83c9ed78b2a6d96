* ${label}
* One transistor at the size of a cell's own device line, each terminal on a source of its own.
X${uid} ${uid}_D ${uid}_G ${uid}_S ${uid}_B ${model} ${values}
V${uid}_D ${uid}_D 0 dc 0 pwl(0 0 1 0)
V${uid}_G ${uid}_G 0 dc 0 pwl(0 0 1 0)
V${uid}_S ${uid}_S 0 dc 0 pwl(0 0 1 0)
V${uid}_B ${uid}_B 0 dc 0 pwl(0 0 1 0)
