* Two inverters and a follower for the device voltage tests
.subckt inverter vdd vss in out
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up
xn out in vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload out vss vss rppd w=0.5u l=10u b=0
.ends inverter

.subckt chrono_warden vdd vss rst_n rail_ok
xfirst vdd vss rail_ok inner inverter
xsecond vdd vss inner rst_n inverter
Xfollow rail_ok mid rst_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboot mid rst_n cap_cmim w=5u l=5u
cwire_mid mid vss 1f
.ends chrono_warden
