# Pin capacitance against RC charging at ss_100C_1v60

Written by hand for the report check's tests, in the form that `scaledlib check capacitance` writes.

library: scaledlib_hd__ss_100C_1v60.lib, sha256 f535f7f95ddc6f5ca0adc151ecae4ca6e8e82bfd36a3840b2d017ddd642c777c

cells: sky130_fd_sc_hd__nor3_1

result: pass, worst sky130_fd_sc_hd__nor3_1 A fall at B=1,C=0: 0.50% (Liberty 2.3000 fF, RC 2.2886 fF) against 10%
