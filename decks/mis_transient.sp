* ${label}
* Multiple-input switching: the cell's supplies at their rails, each input on a PWL source of its own
* that a run sets to a level or a ramp, and a load capacitor on the output that a run sets by alter.
* Every source sits at 0 V until a run sets it.
${instance}
${sources}
C${uid}_load ${output} 0 ${load}
