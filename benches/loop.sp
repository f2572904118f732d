* chrono-warden reference loop gain by a Tian probe between ampout and pgate
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref ampout pgate vref iref irdy refcore
xdivider vdd 0 hys tap divider
xcomparator vdd 0 ib_cmp tap vref ok okb comparator
xtimer vdd 0 ib_tmr iref irdy vref ok rst_n hys timer
creset rst_n 0 1p
cwire_vref vref 0 40f
cwire_pgate pgate vdd 20f

* probe with its series source's positive node on the load side
vprobe pgate ampout dc 0 ac 0
iprobe 0 ampout dc 0 ac 0

vsupply source 0 dc {vdd} ac 0
rsource source vdd 10

* The bias and the core also balance at zero current, and their start-ups act only on a rising
* rail, so the operating point is steered to the running state. A 1 nA current into each
* start-up node turns its injector on at zero current, and the running circuit sinks it in the
* start-up's sense device, away from the loop. The nodesets give the typical node voltages.
iwake_bias vdd xbias.kick 1n
iwake_core vdd xreference.xbandgap.kick 1n
.nodeset v(xbias.nbias)=0.448 v(xbias.pbias)={vdd - 0.809} v(xbias.rtop)=0.037 v(ib_ref)={vdd - 0.997}
.nodeset v(xreference.va)=0.520 v(xreference.vb)=0.520 v(xreference.xbandgap.q2)=0.465 v(vref)=0.601
.nodeset v(pgate)={vdd - 1.260} v(ampout)={vdd - 1.260} v(xreference.xamplifier.stage1)={vdd - 0.595} v(xreference.xamplifier.compensation)={vdd - 0.595}
.nodeset v(xreference.xamplifier.fold_minus)=0.525 v(xreference.xamplifier.fold_plus)=0.525 v(xreference.xamplifier.foot)=0.561 v(xreference.xamplifier.mirror)={vdd - 1.016}
.nodeset v(xreference.xamplifier.nbias)=1.022 v(xreference.xamplifier.ncascode)=1.222 v(xreference.xamplifier.tail)=1.135 v(xreference.xamplifier.tail_bias)={vdd - 0.729}

.control
set wr_singlescale
set wr_vecnames
alter @vprobe[acmag] = 1
ac dec 40 10 100meg
wrdata voltage.txt i(vprobe) v(ampout)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
wrdata current.txt i(vprobe) v(ampout)
alter @iprobe[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 40 10 100meg
wrdata supply.txt v(vdd) v(pgate)
.endc
.end
