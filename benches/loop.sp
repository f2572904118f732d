* chrono-warden reference loop gain by a Tian probe between ampout and pgate
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref ampout pgate vref iref irdy refcore
xdivider vdd 0 hys tap divider
* The comparator and the timer are left out, as in the op bench, and their bias diodes are copied.
* The timer's load on vref, the C_T comparator's input device, is copied too. vref lies outside the
* loop, so neither input changes the loop gain. The timer's clamp on iref is copied as well, so that
* the copy of the branch stays saturated as in the macro and loads pgate with its saturated gate.
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_input vdd vref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_bias ib_tmr ib_tmr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_clamp 0 0 iref iref sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vhys hys 0 0
cwire_vref vref 0 40f

* probe with its series source's positive node on the load side
vprobe pgate ampout dc 0 ac 0
iprobe 0 ampout dc 0 ac 0

vsupply source 0 dc {vdd} ac 0
rsource source vdd 10

* The bias and the core also balance at zero current, and the nodesets start the solve from the running state.
.nodeset v(pgate)={vdd-1.25} v(ampout)={vdd-1.25} v(vref)=0.6
.nodeset v(xreference.va)=0.55 v(xreference.vb)=0.55 v(xreference.nbias)=0.85
* Every node gets 1 Pohm to ground, which moves the phase margin by under 0.01 deg. Without it the
* solve of some sizings of the compensation met a singular matrix in the rppd models and gave up.
.option rshunt=1e15

.control
* The operating point is a plain DC solve, with the transient fallback switched off so that a failed
* solve stops the run. An AC run on ngspice's transient operating point gave the npn units the wrong
* small-signal conductance and read the phase margin about 9 deg high, although every node agreed
* with the DC solution (Failures, Phase margin read at the transient operating point).
optran 1 1 1 0 0 0
op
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
