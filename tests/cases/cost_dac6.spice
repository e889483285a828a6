* Own case of tests/test_cost.py: a small flat dac6, whose counts the test's comments work out line by line.
* The subcircuit pad comes first; its lines are outside dac6 and are not counted.
.subckt pad P AVSS
X9 P AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R9 AVSS AVSS__pad 10
C9 P AVSS 1e-15
.ends pad
.subckt dac6 OUT AVSS DVSS G
* R8 AVSS AVSS__c 1 is a comment, not a resistor
X0 OUT G AVSS__a AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT G AVSS__a
+ AVSS__b sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 DVSS G DVSS AVSSX sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 n1 AVSS_c sky130_fd_pr__res_high_po_0p35 l=3.5
x4 avss__b OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
R0 AVSS AVSS__a 1.5
R1 AVSS__d AVSS__e 2
R2 AVSS__a n1 3
R3 DVSS__a DVSS 4
R4 AVSSX AVSS 5
r5 avss__b AVSS__B 6
R6 AVSS_c AVSS__a 7
C0 OUT AVSS 1e-15
C1 AVSS__d DVSS 2e-15
c2 OUT G 3e-17
.ends dac6
