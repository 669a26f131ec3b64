* JUNCTIONS
* One fin's source or drain is 27 nm (fin pitch) by 33 nm (gate pitch less the gate).
.func ajn(nfin) {nfin*27n*33n}
.func pjn(nfin) {nfin*66n}

* MISMATCH
* One draw of sigma_vt per logical device gives 15 mV sigma across a pair. Zero outside the seed loops.
.param mismatch=0
.param sigma_vt=10.6m
