* a subcircuit opened inside another
.subckt INVx1_TEST VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
.subckt PM_INVx1_TEST%Y vss 2 3
r1 2 3 10
.ends
.ends
