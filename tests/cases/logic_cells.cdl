* test: a routed block's CDL as the flow writes it, two cells, one of them twice, and a tap cell
*.BUSDELIMITER [

.SUBCKT block a y VSS VDD
X_1_ a VSS VSS VDD VDD n1 test_inv
X_2_ n1 VSS VSS VDD VDD n2 test_inv
X_3_ n2 count\[0\] VSS VSS VDD VDD y test_nand
+ 
XTAP_1 VSS VDD test_tap
.ENDS block
