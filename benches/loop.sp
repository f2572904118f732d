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
