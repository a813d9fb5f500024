* off_switch.sp: off bank switch under the tank swing at fast_cold
* ------------------------------------------------------------------------------
* off_switch.sp    off-switch node voltage, second review case S2
* ------------------------------------------------------------------------------
* Run beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2. The tank
* nodes are ideal sources at 0.6 V peak a side (about the fast_cold swing), so
* this deck is a study and never a signed-off view. The switch nodes are
* biased through rhigh-sized resistors at VDD (the plan) and at 0.7 V.

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.26 aside=0.6 vbias=1.26

VDD  vdd  0 {vdd}
VB   vb   0 {vbias}
VP   oscp 0 sin({vdd} {aside} 2.45g)
VM   oscm 0 sin({vdd} {-aside} 2.45g)

* one bank bit with its switch off
XCP  oscp sp cap_cmim w=10u l=10u
XCM  oscm sm cap_cmim w=10u l=10u
XS   sp 0 sm 0 sg13_lv_nmos w=20u l=0.13u ng=10
RP   sp vb 30k
RM   sm vb 30k

.control
set num_threads=1
foreach bias 1.26 0.7
  alterparam vbias = $bias
  reset
  tran 2p 200n 0 2p
  meas tran spmax max v(sp) from=180n to=200n
  meas tran spmin min v(sp) from=180n to=200n
  echo "bias $bias V: switch node $&spmin to $&spmax V, gate and bulk at 0"
  destroy all
end
.endc
.end
