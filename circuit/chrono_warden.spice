* chrono-warden brown-out and power-on reset
.subckt chrono_warden vdd vss rst_n rail_ok
xbias vdd vss ib_ref ib_cmp ib_tmr bias

* ampout and pgate are joined here so the loop bench can break them at the core's pins
xreference vdd vss ib_ref pgate pgate vref iref irdy refcore

xdivider vdd vss hys tap divider
xcomparator vdd vss ib_cmp tap vref ok okb comparator
xtimer vdd vss ib_tmr iref irdy vref ok rst_n hys timer

* rail_ok buffer
xbuffer_p1 okd ok vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, rail swing
xbuffer_n1 okd ok vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, rail swing
xbuffer_p2 rail_ok okd vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 fF in under 100 ns
xbuffer_n2 rail_ok okd vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 fF in under 100 ns

* estimated wire loads
* The rail carries the nwell under Rz (about 15000 um2) and the other pmos wells, and the supply
* wiring, so about 2 pF. The drawn core's extraction gives no well capacitance, so the wells stay
* here. Without it the rst_n edges kick the rail through the source resistance.
cwire_rail vdd vss 2p
cwire_vref vref vss 40f $ reference to comparator and timer
cwire_tap tap vss 10f
cwire_ok ok vss 15f
cwire_hys hys vss 15f
.ends chrono_warden
