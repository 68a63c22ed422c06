* RF drive of every bench with a tone; the deck sets frf and prf_dbm

* each leg's EMF, which puts prf_dbm into the 100 ohm termination of unloaded pins
.param vrf={sqrt(200*1e-3*10**(prf_dbm/10))}

* rf from 100 ohm differential into a 100 ohm termination
VRFP rfsp 0 sin(0 {vrf} {frf} 0 0 0)
VRFN rfsn 0 sin(0 {vrf} {frf} 0 0 180)
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100
