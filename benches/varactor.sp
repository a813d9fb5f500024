* varactor.sp: small-signal capacitance span of leantank_tune at OSCP
* ------------------------------------------------------------------------------
* varactor.sp    varactor capacitance at VCTRL 0.2 and 1.0 V
* ------------------------------------------------------------------------------
* The capacitance at OSCP is the imaginary part of the admittance that VOP
* sees at 2.45 GHz, over omega, with OSCM at AC ground. span_ff is positive
* when the capacitance falls as VCTRL rises. The figures are also written to
* varactor.txt in the run folder, where the span_ratio post script reads them.

VDD  vdd    0  {vdd}
VCT  vctrl  0  0.2
VOP  oscp   0  dc {vdd} ac 1
VOM  oscm   0  {vdd}

* both bank bits clear
X1   vdd 0 vctrl 0 0 oscp oscm leantank_tune

* rshunt puts 1e12 ohm on every node, so a cut VCTRL strap still gives a figure
.options rshunt=1e12

.control
set num_threads=1
let omega = 2 * pi * 2.45e9

* VCTRL low
alter VCT dc = 0.2
op
ac lin 1 2.45e9 2.45e9
let cvar_low_ff = imag(-i(VOP)) / omega * 1e15
set low_plot = $curplot

* VCTRL high
alter VCT dc = 1.0
op
ac lin 1 2.45e9 2.45e9
let cvar_high_ff = imag(-i(VOP)) / omega * 1e15
let cvar_low_ff = {$low_plot}.cvar_low_ff
let span_ff = cvar_low_ff - cvar_high_ff

* figures
echo "cvar_low_ff = $&cvar_low_ff"
echo "cvar_high_ff = $&cvar_high_ff"
echo "span_ff = $&span_ff"
echo "cvar_low_ff = $&cvar_low_ff" > varactor.txt
echo "cvar_high_ff = $&cvar_high_ff" >> varactor.txt
echo "span_ff = $&span_ff" >> varactor.txt
.endc
.end
