* OPERATING POINT GUESSES
* The bias has a second, dead state, so without these the operating point falls back to a slow
* gmin search or fails at ff.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15
.nodeset v(xpump.dump)={control} v(xpump.buffer_out)={vdd-0.25} v(xpump.buffer_mirror)={vdd-0.25}
.nodeset v(xpump.vbp)={vdd-0.45} v(xpump.vbn)=0.5 v(xpump.up_tail)={control+0.02} v(xpump.dn_tail)={control-0.05}
