Cascode and bank figures
========================

Schematic of pa_core, bench ``benches/bank.sp`` run by ``make bank`` at each corner.
The switch path is measured with its gate and the cascode gate at the supply and
0.1 V on the drain; the capacitances at 2.44 GHz with the switch off and the drain
at the supply. The bank Q is the switched susceptance over the switched conductance
between code 0 and code 7.

================================  ========  ========  ========  ========
figure                            tt        ss_cold   ss_hot    ff_cold 
================================  ========  ========  ========  ========
switch path on-resistance (ohm)   5.18      5.75      7.67      3.32    
cascode on-resistance (ohm)       3.62      4.15      5.48      2.3     
drain capacitance at code 0 (fF)  1.18e+03  1.22e+03  1.22e+03  1.13e+03
drain capacitance at code 7 (fF)  1.71e+03  1.86e+03  1.86e+03  1.57e+03
switched step (fF)                76.5      91.9      90.6      63.2    
bank Q at code 7                  17.2      14.6      10.2      33.3    
================================  ========  ========  ========  ========
