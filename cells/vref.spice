.subckt vref VICM VRD VOCM VDD VSS
* rppd string, 25 units of 480 ohm: 11.5 kohm, 0.13 mW at 1.2 V
* VICM at 5/24, VRD at 6/24, VOCM at 9/24 of VDD
