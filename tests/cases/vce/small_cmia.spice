* Hand-written for tests/test_vce.py: the ports of cmia, two npn13G2 legs, one with its collector at VDD.
.subckt leg IN C VDD VSS
XQ1 C IN E VSS npn13G2 Nx=1
XRE E VSS VSS rppd w=2u l=20u b=0 m=1
.ends
.subckt cmia IN1 IN2 OUT VREF VDD VSS
XL1 IN1 OUT VDD VSS leg
XL2 IN2 VDD VDD
+ VSS leg
XR1 IN1 VREF VSS rppd w=2u l=20u b=0 m=1
XR2 IN2 VREF VSS rppd w=2u l=20u b=0 m=1
XRV VREF VSS VSS rppd w=2u l=20u b=0 m=1
.ends
