* ------------------------------------------------------------------------------
* broken.sp    unit deck naming a device the kit does not have
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
vd d 0 1.2
xp d d 0 0 sg13_no_such_nmos w=2u l=0.13u ng=1
.control
set num_threads=1
op
let pair_id_0 = -i(vd)
print pair_id_0
.endc
.end
