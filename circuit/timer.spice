.subckt timer vdd vss ib iref irdy vref ok rst_n hys

* bias diode, 40 nA
xdiode ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 nA diode, short for a fast start

* nmos bias, 5 nA
xnbiasp nbias ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of the diode, 5 nA
xnbiasn nbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA nmos bias diode

* Rail qualifier. The pmos diode and the sensing nmos both run in strong inversion, where
* the threshold shift over process is partly offset by the overdrive. This keeps the
* release level between 2.1 and 2.7 V. Each is one long device, because the inner nodes
* of a series stack of off devices float in the simulator and stopped it. Both run at 10 nA
* on 200 um rather than 2.5 nA on 800 um, so the diode node has a sixteenth of the time
* constant. With the sensing gate at 800 um that node lagged a 1 ms ramp and the level there
* rose to about 3.0 V. With only the sensing gate shortened, the diode's own gate coupled the
* node up with a fast rail, and the qualifier read a rail of 2.0 V as good for about 120 us.
xqualp qualify qualify vdd vdd sg13_hv_pmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ strong inversion at 10 nA, sets the level with xqualn
xqualsink qualify nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 nA, twice the bias diode
xqualn qualsense qualify vss vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ strong inversion at 10 nA, same size as xqualp
xquall qualsense ib vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 10 nA pull-up against xqualn

* Qualifier Schmitt trigger, starved to 40 nA at the top only. Its pull-down does not wait
* for the nmos bias, which is still settling when the rail passes 1.2 V.
xqualst qualtop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starves the trigger to 40 nA
xqualsp1 qualpu qualsense qualtop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xqualsp2 qual qualsense qualpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xqualsn2 qual qualsense qualpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xqualsn1 qualpd qualsense vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xqualfp vss qual qualpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis
xqualfn vdd qual qualpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis

* ready flag, irdy against 5 nA
xreadysink irdy nbias vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 4 nA at high drain voltage, half of irdy

* ready Schmitt trigger, starved to 40 nA
xreadyst readytop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starves the trigger to 40 nA
xreadysp1 readypu irdy readytop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xreadysp2 notready irdy readypu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xreadysn2 notready irdy readypd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xreadysn1 readypd irdy readybot vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xreadysb readybot nbias vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 160 nA, four times the top, so the pull-down wins near mid-rail
xreadyfp vss notready readypu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis
* A strong xreadyfn held readypd up and put the trigger's upper threshold within 0.13 V of the rail,
* where irdy only creeps up as xmirdy leaves saturation, and the slow flip stopped the simulator.
xreadyfn vdd notready readypd vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak feedback, upper threshold 0.75 to 0.85 V below the rail
xreadyip ready notready vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow inverter, no crowbar to speak of
xreadyin ready notready vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow inverter, no crowbar to speak of

* discharge request, NAND of ok, qual and ready
xreqp1 request ok vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xreqp2 request qual vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xreqp3 request ready vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xreqn1 request ok reqn1 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice as wide for the three-high stack
xreqn2 reqn1 qual reqn2 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice as wide for the three-high stack
xreqn3 reqn2 ready vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice as wide for the three-high stack

* The request is latched until C_T is sensed empty, so a short dip still empties C_T
* and the next release takes the full delay.
xlatchp1 latchp request vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing
xlatchp2 notdischarge discharge latchp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing
xlatchp3 notdischarge notempty latchp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing
* clear sets the latch against its pull-up, two pmos in series that it outdrives several times.
xlatchnc notdischarge clear vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as wide as xlatchn1
xlatchn1 notdischarge request vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ request sets the latch, wider to win
xlatchn2 notdischarge discharge latchn vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding path, weak
xlatchn3 latchn notempty vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding path, weak
xdisp discharge notdischarge vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing
xdisn discharge notdischarge vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing

* C_T, charged by iref
* 2.0 pF rather than 3 pF, because the reference and the qualifier take about 80 us to start
* at ss_cold, and the whole delay after a 10 us power-up must stay under 320 us.
xtiming iref vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
* C_T is emptied over about 2 us rather than 100 ns, so the C_T comparator's tail follows it
* slowly and does not kick vref at the moment reset asserts. The latch holds the discharge until
* C_T is sensed empty, so a short dip still empties it.
xempty iref discharge vss vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 3 uA, empties 2 pF in about 2 us
* C_T stops about one pmos drop above the timer's nbias instead of charging to the rail. A copy
* pulled into its linear region would couple pgate to C_T through half its gate capacitance, and
* a rail step then moved vref by 13.5 mV at ff_hot through the reference loop.
xctclamp vss nbias iref iref sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the 10 nA at 0.97 V (ff_hot) to 1.34 V (ss_cold)

* Empty sense. The C_T side of the pair is eight times wider, which offsets the pair by
* about 70 mV, so C_T is sensed empty far below vref.
xemptyt emptytail ib vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA tail
xemptyc emptysense iref emptytail vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight times xemptyr for a 70 mV offset
xemptyr emptymirror vss emptytail vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference side on vss
xemptyd emptymirror emptymirror vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror load
xemptyo emptysense emptymirror vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror load
xemptyg notempty emptysense vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, sinks notempty fast
* The pull-up must recharge notempty as fast as a slowly returning rail restarts the bias, so
* that C_T reads as not empty until the sense pulls notempty down. It draws current only while
* C_T is empty, in reset.
xemptyl notempty ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of the diode, 5 nA

* C_T against vref, 5 nA tail
xcmpt cmptail ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA tail, starved
xcmpc cmpmirror iref cmptail vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2 pair for offset well under C_T swing
xcmpr cmpout vref cmptail vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2 pair for offset well under C_T swing
xcmpd cmpmirror cmpmirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xcmpo cmpout cmpmirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
* Once released, C_T charges well above vref and the C_T side of the pair is off. Without a path
* for the vref side's current, cmpout and cmptail rose to the rail, and emptying C_T then swept
* cmptail down by 1.6 V and pulled vref down by up to 100 mV through the vref device's channel.
* This long diode holds cmpout near 0.7 V, so cmptail stays one source-gate drop above vref.
xcmpclamp cmpout cmpout vss vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.25 V above the gain stage's trip at 5 nA
xcmpg cmpgain cmpout vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gain stage
xcmpl cmpgain ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA load of the gain stage

* While discharging, the release path is held in its reset state, so no stale decision
* can release reset once the latch opens.
xholdc cmpout discharge vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the comparator while discharging
xholdg cmpgain notdischarge vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the gain stage while discharging
xholdr release discharge vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the release node while discharging

* release Schmitt trigger, starved to 40 nA
xrelst reltop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starves the trigger to 40 nA
xrelsp1 relpu cmpgain reltop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xrelsp2 release cmpgain relpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xrelsn2 release cmpgain relpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xrelsn1 relpd cmpgain relbot vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum rated size, logic
xrelsb relbot nbias vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ starves the pull-down from nbias
xrelfp vss release relpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis
xrelfn vdd release relpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis

* buffer, long to limit crowbar on the starved edge
xbufp notrelease release vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, little crowbar on a slow edge
xbufn notrelease release vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, little crowbar on a slow edge

* The request and the latched discharge both gate the output directly, so a low ok, qual or
* ready forces rst_n low whatever the C_T comparator says, and a request shorter than the
* release path's reset cannot let rst_n rise again before C_T has been emptied.
xoutp1 outp request vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for 1 pF in under 100 ns
xoutp3 outq discharge outp vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for 1 pF in under 100 ns
xoutp2 rst_n notrelease outq vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for 1 pF in under 100 ns
xoutn1 rst_n request vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls rst_n down in tens of ns
xoutn3 rst_n discharge vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls rst_n down in tens of ns
xoutn2 rst_n notrelease vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls rst_n down in tens of ns

* divider hysteresis, high in reset
xhysp hys rst_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xhysn hys rst_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing

* Rail memory. After a loss of the rail the guards above still hold their charge while the
* bias that refreshes them has stopped. armed follows the rail down through xarm and is left
* low on a fast return, so clear sets the discharge latch and holds irdy and qualify at vss
* until the bias has recharged armed.
xarm armed ib vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the diode, 10 nA
xarmcap armed vss cap_cmim w=8u l=8u $ 96 fF, far above the inverter's gates, so armed stays low as the rail returns
xclearp clear armed vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unstarved, so it needs no bias; long for a small crowbar
xclearn clear armed vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ threshold about 0.4 of the rail
xclearrdy irdy clear vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xclearqual qualify clear vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing

* estimated wire loads
* The logic nodes carry 20 fF, the NAND stack's inner nodes 5 fF and the nodes of the two small
* comparators 10 fF. The Schmitt triggers' inner and starved supply nodes, the release
* trigger's output and clear, which moves slowly into the discharge latch, carry 50 fF. With
* only their junctions there, or with 20 fF, a slow regenerative flip stopped the simulator on
* a timestep too small.
cwire_qualsense qualsense vss 20f
cwire_qualtop qualtop vss 50f
cwire_qualpu qualpu vss 50f
cwire_qualpd qualpd vss 50f
cwire_qual qual vss 50f
cwire_readytop readytop vss 50f
cwire_readypu readypu vss 50f
cwire_readypd readypd vss 50f
cwire_readybot readybot vss 50f
cwire_notready notready vss 50f
cwire_ready ready vss 20f
cwire_request request vss 20f
cwire_reqn1 reqn1 vss 5f
cwire_reqn2 reqn2 vss 5f
cwire_latchp latchp vss 20f
cwire_latchn latchn vss 20f
cwire_notdischarge notdischarge vss 20f
cwire_discharge discharge vss 20f
cwire_notempty notempty vss 20f
cwire_emptytail emptytail vss 10f
cwire_emptysense emptysense vss 10f
cwire_emptymirror emptymirror vss 10f
cwire_cmptail cmptail vss 10f
cwire_cmpmirror cmpmirror vss 10f
cwire_cmpout cmpout vss 10f
cwire_cmpgain cmpgain vss 20f
cwire_reltop reltop vss 50f
cwire_relpu relpu vss 50f
cwire_relpd relpd vss 50f
cwire_relbot relbot vss 50f
cwire_release release vss 50f
cwire_notrelease notrelease vss 20f
cwire_outp outp vss 20f
cwire_outq outq vss 20f
cwire_clear clear vss 50f

.ends timer
