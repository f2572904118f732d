* chrono-warden dips of growing width to a given depth below the falling threshold, after release
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

* The first run finds the falling threshold on a ramp of 0.2 mV/us from 2.95 V to 2.86 V, where the
* comparator's lag of about 5 us reads it 1 mV low. The rail reaches 2.95 V at 2 mV/us and rests
* there for 50 us, because after a move of 7 mV/us vref overshot by 9 mV and asserted reset 45 mV
* above the threshold. The second run sets search to 0, which shrinks the search to a few
* microseconds at the rail, and dips the rail to depth below the threshold that the first run found.
.param depth=0.05 threshold=2.9 search=1
.param settle=0.4m high=2.95 low=2.86 edge=10n gap=50u
.param move_end={settle + 1u + search * (vdd - high) * 500u}
.param ramp_begin={move_end + 1u + search * 50u}
.param ramp_end={ramp_begin + 1u + search * (high - low) * 5m}
.param level={threshold - depth}

* Widths between the midpoints of the edges, each dip 50 us after the last has ended
.param width1=0.5u width2=0.7u width3=1u width4=1.5u width5=2u width6=3u
.param width7=5u width8=7u width9=10u width10=15u width11=20u width12=30u
.param dip1={ramp_end + 50u}
.param dip2={dip1 + width1 + gap} dip3={dip2 + width2 + gap} dip4={dip3 + width3 + gap}
.param dip5={dip4 + width4 + gap} dip6={dip5 + width5 + gap} dip7={dip6 + width6 + gap}
.param dip8={dip7 + width7 + gap} dip9={dip8 + width8 + gap} dip10={dip9 + width9 + gap}
.param dip11={dip10 + width10 + gap} dip12={dip11 + width11 + gap}
.param finish={dip12 + width12 + gap}

vsupply source 0 pwl(0 0 10u {vdd} {settle} {vdd}
+ {move_end} {vdd - search * (vdd - high)} {ramp_begin} {vdd - search * (vdd - high)}
+ {ramp_end} {vdd - search * (vdd - low)} {ramp_end + 10u} {vdd}
+ {dip1} {vdd} {dip1 + edge} {level} {dip1 + width1} {level} {dip1 + width1 + edge} {vdd}
+ {dip2} {vdd} {dip2 + edge} {level} {dip2 + width2} {level} {dip2 + width2 + edge} {vdd}
+ {dip3} {vdd} {dip3 + edge} {level} {dip3 + width3} {level} {dip3 + width3 + edge} {vdd}
+ {dip4} {vdd} {dip4 + edge} {level} {dip4 + width4} {level} {dip4 + width4 + edge} {vdd}
+ {dip5} {vdd} {dip5 + edge} {level} {dip5 + width5} {level} {dip5 + width5 + edge} {vdd}
+ {dip6} {vdd} {dip6 + edge} {level} {dip6 + width6} {level} {dip6 + width6 + edge} {vdd}
+ {dip7} {vdd} {dip7 + edge} {level} {dip7 + width7} {level} {dip7 + width7 + edge} {vdd}
+ {dip8} {vdd} {dip8 + edge} {level} {dip8 + width8} {level} {dip8 + width8 + edge} {vdd}
+ {dip9} {vdd} {dip9 + edge} {level} {dip9 + width9} {level} {dip9 + width9 + edge} {vdd}
+ {dip10} {vdd} {dip10 + edge} {level} {dip10 + width10} {level} {dip10 + width10 + edge} {vdd}
+ {dip11} {vdd} {dip11 + edge} {level} {dip11 + width11} {level} {dip11 + width11 + edge} {vdd}
+ {dip12} {vdd} {dip12 + edge} {level} {dip12 + width12} {level} {dip12 + width12 + edge} {vdd}
+ {finish} {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.csparam depth={depth}
.csparam search_begin={ramp_begin}
.csparam search_end={ramp_end}
.csparam search_half={low / 2}
.csparam dips_begin={dip1}
.csparam dips_end={finish}
.csparam dips_half={level / 2}
.csparam returned={vdd - 5m}

.control
save v(vdd) v(rst_n)

* threshold search
* Each run pauses at the start of its stimulus and then stops at the assertion, since the rest of
* it tells nothing more. An assertion before the slow ramp leaves no fall on it, so the measure
* fails and voids the run.
stop when time gt $&search_begin
tran 0.1u $&search_end 0 0.5u
delete all
stop when v(rst_n) lt $&search_half
resume
meas tran search_asserted when v(rst_n) = $&search_half fall = 1 from = $&search_begin
meas tran search_vfall find v(vdd) at = $&search_asserted
set found = $&search_vfall
alterparam threshold = $found
alterparam search = 0
reset

* dips, up to the rail's return from the one that asserts
delete all
stop when time gt $&dips_begin
tran 0.1u $&dips_end 0 0.3u
delete all
stop when v(rst_n) lt $&dips_half
resume
let last = time[length(time) - 1]
if last < dips_end
  delete all
  stop when v(vdd) gt $&returned
  resume
end
let threshold = time * 0 + $found
let level = threshold - depth
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) threshold level
.endc
.end
