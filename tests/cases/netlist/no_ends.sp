* the last subcircuit is never closed
.subckt PM_INVx1_TEST%Y vss 2 3
c1 2 vss 0.01f
r1 2 3 10
.ends
.subckt INVx1_TEST VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3
