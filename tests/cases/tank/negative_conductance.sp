* negative_conductance.sp    ideal RLC with a -gm/2 conductance
* The test replaces the parameter marker line below.
*@params

* ideal differential tank, centre tap grounded
Lp      p     0     {ldiff/2}
Lm      m     0     {ldiff/2}
Cp      p     0     {cnode}
Cm      m     0     {cnode}
Rp      p     m     {rp}

* cross-coupled pair as a differential conductance of -gm/2
Gneg    p     m     p  m  {-gm/2}

* differential kick of 50 fC
Ikick   m     p     PULSE(0 1m 0.1n 10p 10p 50p)

.control
set num_threads=1
tran 2p 30n 0 5p
let vd = abs(v(p) - v(m))
meas tran early max vd from=2n to=6n
meas tran late max vd from=26n to=30n
print early late
.endc

.end
