.subckt timer vdd vss ib iref irdy vref ok rst_n hys

* bias diode, 40 nA
xdiode ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos bias, 5 nA
xnbiasp nbias ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbiasn nbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Rail qualifier. The pmos diode and the sensing nmos both run in strong inversion, where
* the threshold shift over process is partly offset by the overdrive. This keeps the
* release level between 2.1 and 2.7 V. Each is one 800 um device, because the inner nodes
* of a series stack of off devices float in the simulator and stopped it.
xqualp qualify qualify vdd vdd sg13_hv_pmos w=0.3u l=800u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqualsink qualify nbias vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualn qualsense qualify vss vss sg13_hv_nmos w=0.3u l=800u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xquall qualsense ib vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Qualifier Schmitt trigger, starved to 40 nA at the top only. Its pull-down does not wait
* for the nmos bias, which is still settling when the rail passes 1.2 V.
xqualst qualtop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqualsp1 qualpu qualsense qualtop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualsp2 qual qualsense qualpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualsn2 qual qualsense qualpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualsn1 qualpd qualsense vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualfp vss qual qualpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqualfn vdd qual qualpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ready flag, irdy against 5 nA
xreadysink irdy nbias vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ready Schmitt trigger, starved to 40 nA
xreadyst readytop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreadysp1 readypu irdy readytop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadysp2 notready irdy readypu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadysn2 notready irdy readypd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadysn1 readypd irdy readybot vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadysb readybot nbias vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyfp vss notready readypu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyfn vdd notready readypd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyip ready notready vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyin ready notready vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* discharge request, NAND of ok, qual and ready
xreqp1 request ok vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreqp2 request qual vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreqp3 request ready vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreqn1 request ok reqn1 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreqn2 reqn1 qual reqn2 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreqn3 reqn2 ready vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The request is latched until C_T is sensed empty, so a short dip still empties C_T
* and the next release takes the full delay.
xlatchp1 latchp request vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchp2 notdischarge discharge latchp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchp3 notdischarge notempty latchp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchn1 notdischarge request vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchn2 notdischarge discharge latchn vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatchn3 latchn notempty vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdisp discharge notdischarge vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdisn discharge notdischarge vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C_T, charged by iref
* 2.0 pF rather than 3 pF, because the reference and the qualifier take about 80 us to start
* at ss_cold, and the whole delay after a 10 us power-up must stay under 320 us.
xtiming iref vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xempty iref discharge vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Empty sense. The C_T side of the pair is eight times wider, which offsets the pair by
* about 70 mV, so C_T is sensed empty far below vref.
xemptyt emptytail ib vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xemptyc emptysense iref emptytail vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xemptyr emptymirror vss emptytail vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xemptyd emptymirror emptymirror vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xemptyo emptysense emptymirror vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xemptyg notempty emptysense vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xemptyl notempty ib vdd vdd sg13_hv_pmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C_T against vref, 5 nA tail
xcmpt cmptail ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmpc cmpmirror iref cmptail vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmpr cmpout vref cmptail vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmpd cmpmirror cmpmirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmpo cmpout cmpmirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmpg cmpgain cmpout vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmpl cmpgain ib vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* While discharging, the release path is held in its reset state, so no stale decision
* can release reset once the latch opens.
xholdc cmpout discharge vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdg cmpgain notdischarge vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdr release discharge vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* release Schmitt trigger, starved to 40 nA
xrelst reltop ib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelsp1 relpu cmpgain reltop vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelsp2 release cmpgain relpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelsn2 release cmpgain relpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelsn1 relpd cmpgain relbot vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelsb relbot nbias vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrelfp vss release relpu vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelfn vdd release relpd vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer, long to limit crowbar on the starved edge
xbufp notrelease release vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufn notrelease release vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The request and the latched discharge both gate the output directly, so a low ok, qual or
* ready forces rst_n low whatever the C_T comparator says, and a request shorter than the
* release path's reset cannot let rst_n rise again before C_T has been emptied.
xoutp1 outp request vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutp3 outq discharge outp vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutp2 rst_n notrelease outq vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutn1 rst_n request vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutn3 rst_n discharge vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutn2 rst_n notrelease vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* divider hysteresis, high in reset
xhysp hys rst_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhysn hys rst_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
* Every logic node carries at least 20 fF and the Schmitt triggers' inner nodes 50 fF. With only
* their junctions there, a slow regenerative flip stopped the simulator on a timestep too small.
cwire_qualsense qualsense vss 20f
cwire_qualtop qualtop vss 20f
cwire_qualpu qualpu vss 50f
cwire_qualpd qualpd vss 50f
cwire_qual qual vss 50f
cwire_readytop readytop vss 20f
cwire_readypu readypu vss 50f
cwire_readypd readypd vss 50f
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
cwire_cmpgain cmpgain vss 20f
cwire_reltop reltop vss 20f
cwire_relpu relpu vss 20f
cwire_relpd relpd vss 20f
cwire_release release vss 20f
cwire_notrelease notrelease vss 20f
cwire_outp outp vss 20f
cwire_outq outq vss 20f

.ends timer
