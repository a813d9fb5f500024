* leantank_spiral    netlist cut off in the middle of the spiral line
.subckt leantank_spiral VDD VSS OSCP OSCM
XL1 OSCP VDD OSCM VSS inductor3 w=16u s=3u d=
