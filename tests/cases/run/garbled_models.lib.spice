* model library with a line that ngspice refuses
.lib tt
.param = (
.endl tt
