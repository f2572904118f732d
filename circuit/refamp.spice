.subckt refamp vdd vss ib inp inn out

* bias from ib
xbias ib ib vdd vdd sg13_hv_pmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail tail ib vdd vdd sg13_hv_pmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfeed_sink nbias ib vdd vdd sg13_hv_pmos w=0.42u l=80u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xfeed_cascode ncascode ib vdd vdd sg13_hv_pmos w=0.42u l=80u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xsink_diode nbias nbias vss vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcascode_diode ncascode ncascode foot vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfoot foot foot vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
xinput_plus fold_plus inp tail tail sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_minus fold_minus inn tail tail sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* folding sinks and cascodes
xsink_plus fold_plus nbias vss vss sg13_hv_nmos w=0.8u l=200u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsink_minus fold_minus nbias vss vss sg13_hv_nmos w=0.8u l=200u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcascode_plus stage1 ncascode fold_plus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascode_minus mirror ncascode fold_minus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load
xload_mirror mirror mirror vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xload_stage1 stage1 mirror vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* second stage
xsecond out stage1 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_out out nbias vss vss sg13_hv_nmos w=1.9u l=200u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u

* compensation
xzero stage1 compensation vss rppd w=1u l=4860u b=0
xmiller compensation out cap_cmim w=36.5u l=36.5u

.ends refamp
