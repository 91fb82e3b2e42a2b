chargepump_match: up and down current over the output window
* ============================================================================
* chargepump_match.sp   Charge-pump up and down current match
* ============================================================================
.include header.sp
.include ip/chargepump.spice

* ============================================================================
* supplies and logic levels
* ============================================================================
vdd     vdd   0     {vdd}
vhi     hi    0     {vdd}
vlo     lo    0     0
vctl    vctl  0     0.5

* ============================================================================
* pumps held in one state, output on the swept window voltage
* ============================================================================
* One pump per case drives its own ammeter at vctl. Logic inputs come through
* 1 kohm from the rails, as from a gate output.
rq_up10r1a  up10r1_up   hi  1k
rq_up10r1b  up10r1_upb  lo 1k
rq_up10r1c  up10r1_dn   lo  1k
rq_up10r1d  up10r1_dnb  hi 1k
iicp_up10r1 vdd up10r1_icp dc 10u
x_up10r1 vdd 0 up10r1_up up10r1_upb up10r1_dn up10r1_dnb up10r1_icp hi lo up10r1_out chargepump
vm_up10r1 up10r1_out vctl 0

rq_dn10r1a  dn10r1_up   lo  1k
rq_dn10r1b  dn10r1_upb  hi 1k
rq_dn10r1c  dn10r1_dn   hi  1k
rq_dn10r1d  dn10r1_dnb  lo 1k
iicp_dn10r1 vdd dn10r1_icp dc 10u
x_dn10r1 vdd 0 dn10r1_up dn10r1_upb dn10r1_dn dn10r1_dnb dn10r1_icp hi lo dn10r1_out chargepump
vm_dn10r1 dn10r1_out vctl 0

rq_up10r0a  up10r0_up   hi  1k
rq_up10r0b  up10r0_upb  lo 1k
rq_up10r0c  up10r0_dn   lo  1k
rq_up10r0d  up10r0_dnb  hi 1k
iicp_up10r0 vdd up10r0_icp dc 10u
x_up10r0 vdd 0 up10r0_up up10r0_upb up10r0_dn up10r0_dnb up10r0_icp lo hi up10r0_out chargepump
vm_up10r0 up10r0_out vctl 0

rq_dn10r0a  dn10r0_up   lo  1k
rq_dn10r0b  dn10r0_upb  hi 1k
rq_dn10r0c  dn10r0_dn   hi  1k
rq_dn10r0d  dn10r0_dnb  lo 1k
iicp_dn10r0 vdd dn10r0_icp dc 10u
x_dn10r0 vdd 0 dn10r0_up dn10r0_upb dn10r0_dn dn10r0_dnb dn10r0_icp lo hi dn10r0_out chargepump
vm_dn10r0 dn10r0_out vctl 0

rq_up19r1a  up19r1_up   hi  1k
rq_up19r1b  up19r1_upb  lo 1k
rq_up19r1c  up19r1_dn   lo  1k
rq_up19r1d  up19r1_dnb  hi 1k
iicp_up19r1 vdd up19r1_icp dc 19u
x_up19r1 vdd 0 up19r1_up up19r1_upb up19r1_dn up19r1_dnb up19r1_icp hi lo up19r1_out chargepump
vm_up19r1 up19r1_out vctl 0

rq_dn19r1a  dn19r1_up   lo  1k
rq_dn19r1b  dn19r1_upb  hi 1k
rq_dn19r1c  dn19r1_dn   hi  1k
rq_dn19r1d  dn19r1_dnb  lo 1k
iicp_dn19r1 vdd dn19r1_icp dc 19u
x_dn19r1 vdd 0 dn19r1_up dn19r1_upb dn19r1_dn dn19r1_dnb dn19r1_icp hi lo dn19r1_out chargepump
vm_dn19r1 dn19r1_out vctl 0

rq_up19r0a  up19r0_up   hi  1k
rq_up19r0b  up19r0_upb  lo 1k
rq_up19r0c  up19r0_dn   lo  1k
rq_up19r0d  up19r0_dnb  hi 1k
iicp_up19r0 vdd up19r0_icp dc 19u
x_up19r0 vdd 0 up19r0_up up19r0_upb up19r0_dn up19r0_dnb up19r0_icp lo hi up19r0_out chargepump
vm_up19r0 up19r0_out vctl 0

rq_dn19r0a  dn19r0_up   lo  1k
rq_dn19r0b  dn19r0_upb  hi 1k
rq_dn19r0c  dn19r0_dn   hi  1k
rq_dn19r0d  dn19r0_dnb  lo 1k
iicp_dn19r0 vdd dn19r0_icp dc 19u
x_dn19r0 vdd 0 dn19r0_up dn19r0_upb dn19r0_dn dn19r0_dnb dn19r0_icp lo hi dn19r0_out chargepump
vm_dn19r0 dn19r0_out vctl 0

.control
dc vctl 0.30 0.85 0.01
let iu = i(vm_up10r1)
let id = -i(vm_dn10r1)
let mm = 200*(iu-id)/(iu+id)
let mmax = vecmax(abs(mm))
let iumid = iu[25]*1e6
let idmid = id[25]*1e6
let mlo = mm[0]
let mhi = mm[length(mm)-1]
echo "iup_icp10_rng1_ua = $&iumid"
echo "idn_icp10_rng1_ua = $&idmid"
let iu50 = iu[20]*1e6
let id50 = id[20]*1e6
echo "iup_icp10_rng1_at050_ua = $&iu50"
echo "idn_icp10_rng1_at050_ua = $&id50"
echo "mismatch_icp10_rng1_at030_pct = $&mlo"
echo "mismatch_icp10_rng1_at085_pct = $&mhi"
echo "mismatch_icp10_rng1_max_pct = $&mmax"
let iu = i(vm_up10r0)
let id = -i(vm_dn10r0)
let mm = 200*(iu-id)/(iu+id)
let mmax = vecmax(abs(mm))
let iumid = iu[25]*1e6
let idmid = id[25]*1e6
let mlo = mm[0]
let mhi = mm[length(mm)-1]
echo "iup_icp10_rng0_ua = $&iumid"
echo "idn_icp10_rng0_ua = $&idmid"
let iu50 = iu[20]*1e6
let id50 = id[20]*1e6
echo "iup_icp10_rng0_at050_ua = $&iu50"
echo "idn_icp10_rng0_at050_ua = $&id50"
echo "mismatch_icp10_rng0_at030_pct = $&mlo"
echo "mismatch_icp10_rng0_at085_pct = $&mhi"
echo "mismatch_icp10_rng0_max_pct = $&mmax"
let iu = i(vm_up19r1)
let id = -i(vm_dn19r1)
let mm = 200*(iu-id)/(iu+id)
let mmax = vecmax(abs(mm))
let iumid = iu[25]*1e6
let idmid = id[25]*1e6
let mlo = mm[0]
let mhi = mm[length(mm)-1]
echo "iup_icp19_rng1_ua = $&iumid"
echo "idn_icp19_rng1_ua = $&idmid"
let iu50 = iu[20]*1e6
let id50 = id[20]*1e6
echo "iup_icp19_rng1_at050_ua = $&iu50"
echo "idn_icp19_rng1_at050_ua = $&id50"
echo "mismatch_icp19_rng1_at030_pct = $&mlo"
echo "mismatch_icp19_rng1_at085_pct = $&mhi"
echo "mismatch_icp19_rng1_max_pct = $&mmax"
let iu = i(vm_up19r0)
let id = -i(vm_dn19r0)
let mm = 200*(iu-id)/(iu+id)
let mmax = vecmax(abs(mm))
let iumid = iu[25]*1e6
let idmid = id[25]*1e6
let mlo = mm[0]
let mhi = mm[length(mm)-1]
echo "iup_icp19_rng0_ua = $&iumid"
echo "idn_icp19_rng0_ua = $&idmid"
let iu50 = iu[20]*1e6
let id50 = id[20]*1e6
echo "iup_icp19_rng0_at050_ua = $&iu50"
echo "idn_icp19_rng0_at050_ua = $&id50"
echo "mismatch_icp19_rng0_at030_pct = $&mlo"
echo "mismatch_icp19_rng0_at085_pct = $&mhi"
echo "mismatch_icp19_rng0_max_pct = $&mmax"
.endc
.end
