* a continuation with no line before it
+ nfin=2
.subckt INVx1_TEST VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3
.ends
