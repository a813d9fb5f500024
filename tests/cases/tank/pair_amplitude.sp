* pair_amplitude.sp    NMOS-only pair on an ideal tank and tail
* The test replaces the corner and parameter marker lines below.
*@corner
*@params

Vdd     vdd   0     {vdd}
Itail   tail  0     {itail}

* ideal differential tank, centre tap at VDD
Lp      vdd   oscp  {ldiff/2}
Lm      vdd   oscm  {ldiff/2}
Cp      oscp  0     {cnode}
Cm      oscm  0     {cnode}
Rp      oscp  oscm  {rp}

* cross-coupled pair
Xm1     oscp  oscm  tail  0  sg13_lv_nmos w={wpair} l=0.13u ng={fingers}
Xm2     oscm  oscp  tail  0  sg13_lv_nmos w={wpair} l=0.13u ng={fingers}

* differential kick of 50 fC
Ikick   oscm  oscp  PULSE(0 1m 0.1n 10p 10p 50p)

.control
set num_threads=1
tran 2p 40n 0 5p
let vd = v(oscp) - v(oscm)
meas tran vmax max vd from=30n to=40n
meas tran vmin min vd from=30n to=40n
let vpeak = (vmax - vmin) / 2
print vpeak
.endc

.end
