* WIRE LOADS
* Every net carries one of these to vss. wscale = 2 is the doubled-load run.
.param wscale=1
.param cwire_local={0.15f*wscale}
.param cwire_block={2f*wscale}
