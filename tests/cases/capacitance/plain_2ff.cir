* a plain 2 fF capacitor on the measured node, in place of a cell
cplain pin 0 2f
