.subckt divider vdd vss hys tap

* The falling threshold is vref x 203 / 42, which is 2.900 V at vref = 0.600 V. Every
* segment is the same rhigh unit, so the ratio holds over corners and temperature. To
* retune for another vref, change the unit counts so that the total over the bottom
* count (Rs included) equals 2.90 V / vref. One more unit in the top leg raises the
* threshold by vref / 42 (14 mV), and one more in the bottom leg lowers it by about
* 67 mV, so pairs of changes reach steps of a few millivolts.

* top leg, 161 units
xtop1 vdd top1 vss rhigh w=0.5u l=33.5u b=0
xtop2 top1 top2 vss rhigh w=0.5u l=33.5u b=0
xtop3 top2 top3 vss rhigh w=0.5u l=33.5u b=0
xtop4 top3 top4 vss rhigh w=0.5u l=33.5u b=0
xtop5 top4 top5 vss rhigh w=0.5u l=33.5u b=0
xtop6 top5 top6 vss rhigh w=0.5u l=33.5u b=0
xtop7 top6 top7 vss rhigh w=0.5u l=33.5u b=0
xtop8 top7 top8 vss rhigh w=0.5u l=33.5u b=0
xtop9 top8 top9 vss rhigh w=0.5u l=33.5u b=0
xtop10 top9 top10 vss rhigh w=0.5u l=33.5u b=0
xtop11 top10 top11 vss rhigh w=0.5u l=33.5u b=0
xtop12 top11 top12 vss rhigh w=0.5u l=33.5u b=0
xtop13 top12 top13 vss rhigh w=0.5u l=33.5u b=0
xtop14 top13 top14 vss rhigh w=0.5u l=33.5u b=0
xtop15 top14 top15 vss rhigh w=0.5u l=33.5u b=0
xtop16 top15 top16 vss rhigh w=0.5u l=33.5u b=0
xtop17 top16 top17 vss rhigh w=0.5u l=33.5u b=0
xtop18 top17 top18 vss rhigh w=0.5u l=33.5u b=0
xtop19 top18 top19 vss rhigh w=0.5u l=33.5u b=0
xtop20 top19 top20 vss rhigh w=0.5u l=33.5u b=0
xtop21 top20 top21 vss rhigh w=0.5u l=33.5u b=0
xtop22 top21 top22 vss rhigh w=0.5u l=33.5u b=0
xtop23 top22 top23 vss rhigh w=0.5u l=33.5u b=0
xtop24 top23 top24 vss rhigh w=0.5u l=33.5u b=0
xtop25 top24 top25 vss rhigh w=0.5u l=33.5u b=0
xtop26 top25 top26 vss rhigh w=0.5u l=33.5u b=0
xtop27 top26 top27 vss rhigh w=0.5u l=33.5u b=0
xtop28 top27 top28 vss rhigh w=0.5u l=33.5u b=0
xtop29 top28 top29 vss rhigh w=0.5u l=33.5u b=0
xtop30 top29 top30 vss rhigh w=0.5u l=33.5u b=0
xtop31 top30 top31 vss rhigh w=0.5u l=33.5u b=0
xtop32 top31 top32 vss rhigh w=0.5u l=33.5u b=0
xtop33 top32 top33 vss rhigh w=0.5u l=33.5u b=0
xtop34 top33 top34 vss rhigh w=0.5u l=33.5u b=0
xtop35 top34 top35 vss rhigh w=0.5u l=33.5u b=0
xtop36 top35 top36 vss rhigh w=0.5u l=33.5u b=0
xtop37 top36 top37 vss rhigh w=0.5u l=33.5u b=0
xtop38 top37 top38 vss rhigh w=0.5u l=33.5u b=0
xtop39 top38 top39 vss rhigh w=0.5u l=33.5u b=0
xtop40 top39 top40 vss rhigh w=0.5u l=33.5u b=0
xtop41 top40 top41 vss rhigh w=0.5u l=33.5u b=0
xtop42 top41 top42 vss rhigh w=0.5u l=33.5u b=0
xtop43 top42 top43 vss rhigh w=0.5u l=33.5u b=0
xtop44 top43 top44 vss rhigh w=0.5u l=33.5u b=0
xtop45 top44 top45 vss rhigh w=0.5u l=33.5u b=0
xtop46 top45 top46 vss rhigh w=0.5u l=33.5u b=0
xtop47 top46 top47 vss rhigh w=0.5u l=33.5u b=0
xtop48 top47 top48 vss rhigh w=0.5u l=33.5u b=0
xtop49 top48 top49 vss rhigh w=0.5u l=33.5u b=0
xtop50 top49 top50 vss rhigh w=0.5u l=33.5u b=0
xtop51 top50 top51 vss rhigh w=0.5u l=33.5u b=0
xtop52 top51 top52 vss rhigh w=0.5u l=33.5u b=0
xtop53 top52 top53 vss rhigh w=0.5u l=33.5u b=0
xtop54 top53 top54 vss rhigh w=0.5u l=33.5u b=0
xtop55 top54 top55 vss rhigh w=0.5u l=33.5u b=0
xtop56 top55 top56 vss rhigh w=0.5u l=33.5u b=0
xtop57 top56 top57 vss rhigh w=0.5u l=33.5u b=0
xtop58 top57 top58 vss rhigh w=0.5u l=33.5u b=0
xtop59 top58 top59 vss rhigh w=0.5u l=33.5u b=0
xtop60 top59 top60 vss rhigh w=0.5u l=33.5u b=0
xtop61 top60 top61 vss rhigh w=0.5u l=33.5u b=0
xtop62 top61 top62 vss rhigh w=0.5u l=33.5u b=0
xtop63 top62 top63 vss rhigh w=0.5u l=33.5u b=0
xtop64 top63 top64 vss rhigh w=0.5u l=33.5u b=0
xtop65 top64 top65 vss rhigh w=0.5u l=33.5u b=0
xtop66 top65 top66 vss rhigh w=0.5u l=33.5u b=0
xtop67 top66 top67 vss rhigh w=0.5u l=33.5u b=0
xtop68 top67 top68 vss rhigh w=0.5u l=33.5u b=0
xtop69 top68 top69 vss rhigh w=0.5u l=33.5u b=0
xtop70 top69 top70 vss rhigh w=0.5u l=33.5u b=0
xtop71 top70 top71 vss rhigh w=0.5u l=33.5u b=0
xtop72 top71 top72 vss rhigh w=0.5u l=33.5u b=0
xtop73 top72 top73 vss rhigh w=0.5u l=33.5u b=0
xtop74 top73 top74 vss rhigh w=0.5u l=33.5u b=0
xtop75 top74 top75 vss rhigh w=0.5u l=33.5u b=0
xtop76 top75 top76 vss rhigh w=0.5u l=33.5u b=0
xtop77 top76 top77 vss rhigh w=0.5u l=33.5u b=0
xtop78 top77 top78 vss rhigh w=0.5u l=33.5u b=0
xtop79 top78 top79 vss rhigh w=0.5u l=33.5u b=0
xtop80 top79 top80 vss rhigh w=0.5u l=33.5u b=0
xtop81 top80 top81 vss rhigh w=0.5u l=33.5u b=0
xtop82 top81 top82 vss rhigh w=0.5u l=33.5u b=0
xtop83 top82 top83 vss rhigh w=0.5u l=33.5u b=0
xtop84 top83 top84 vss rhigh w=0.5u l=33.5u b=0
xtop85 top84 top85 vss rhigh w=0.5u l=33.5u b=0
xtop86 top85 top86 vss rhigh w=0.5u l=33.5u b=0
xtop87 top86 top87 vss rhigh w=0.5u l=33.5u b=0
xtop88 top87 top88 vss rhigh w=0.5u l=33.5u b=0
xtop89 top88 top89 vss rhigh w=0.5u l=33.5u b=0
xtop90 top89 top90 vss rhigh w=0.5u l=33.5u b=0
xtop91 top90 top91 vss rhigh w=0.5u l=33.5u b=0
xtop92 top91 top92 vss rhigh w=0.5u l=33.5u b=0
xtop93 top92 top93 vss rhigh w=0.5u l=33.5u b=0
xtop94 top93 top94 vss rhigh w=0.5u l=33.5u b=0
xtop95 top94 top95 vss rhigh w=0.5u l=33.5u b=0
xtop96 top95 top96 vss rhigh w=0.5u l=33.5u b=0
xtop97 top96 top97 vss rhigh w=0.5u l=33.5u b=0
xtop98 top97 top98 vss rhigh w=0.5u l=33.5u b=0
xtop99 top98 top99 vss rhigh w=0.5u l=33.5u b=0
xtop100 top99 top100 vss rhigh w=0.5u l=33.5u b=0
xtop101 top100 top101 vss rhigh w=0.5u l=33.5u b=0
xtop102 top101 top102 vss rhigh w=0.5u l=33.5u b=0
xtop103 top102 top103 vss rhigh w=0.5u l=33.5u b=0
xtop104 top103 top104 vss rhigh w=0.5u l=33.5u b=0
xtop105 top104 top105 vss rhigh w=0.5u l=33.5u b=0
xtop106 top105 top106 vss rhigh w=0.5u l=33.5u b=0
xtop107 top106 top107 vss rhigh w=0.5u l=33.5u b=0
xtop108 top107 top108 vss rhigh w=0.5u l=33.5u b=0
xtop109 top108 top109 vss rhigh w=0.5u l=33.5u b=0
xtop110 top109 top110 vss rhigh w=0.5u l=33.5u b=0
xtop111 top110 top111 vss rhigh w=0.5u l=33.5u b=0
xtop112 top111 top112 vss rhigh w=0.5u l=33.5u b=0
xtop113 top112 top113 vss rhigh w=0.5u l=33.5u b=0
xtop114 top113 top114 vss rhigh w=0.5u l=33.5u b=0
xtop115 top114 top115 vss rhigh w=0.5u l=33.5u b=0
xtop116 top115 top116 vss rhigh w=0.5u l=33.5u b=0
xtop117 top116 top117 vss rhigh w=0.5u l=33.5u b=0
xtop118 top117 top118 vss rhigh w=0.5u l=33.5u b=0
xtop119 top118 top119 vss rhigh w=0.5u l=33.5u b=0
xtop120 top119 top120 vss rhigh w=0.5u l=33.5u b=0
xtop121 top120 top121 vss rhigh w=0.5u l=33.5u b=0
xtop122 top121 top122 vss rhigh w=0.5u l=33.5u b=0
xtop123 top122 top123 vss rhigh w=0.5u l=33.5u b=0
xtop124 top123 top124 vss rhigh w=0.5u l=33.5u b=0
xtop125 top124 top125 vss rhigh w=0.5u l=33.5u b=0
xtop126 top125 top126 vss rhigh w=0.5u l=33.5u b=0
xtop127 top126 top127 vss rhigh w=0.5u l=33.5u b=0
xtop128 top127 top128 vss rhigh w=0.5u l=33.5u b=0
xtop129 top128 top129 vss rhigh w=0.5u l=33.5u b=0
xtop130 top129 top130 vss rhigh w=0.5u l=33.5u b=0
xtop131 top130 top131 vss rhigh w=0.5u l=33.5u b=0
xtop132 top131 top132 vss rhigh w=0.5u l=33.5u b=0
xtop133 top132 top133 vss rhigh w=0.5u l=33.5u b=0
xtop134 top133 top134 vss rhigh w=0.5u l=33.5u b=0
xtop135 top134 top135 vss rhigh w=0.5u l=33.5u b=0
xtop136 top135 top136 vss rhigh w=0.5u l=33.5u b=0
xtop137 top136 top137 vss rhigh w=0.5u l=33.5u b=0
xtop138 top137 top138 vss rhigh w=0.5u l=33.5u b=0
xtop139 top138 top139 vss rhigh w=0.5u l=33.5u b=0
xtop140 top139 top140 vss rhigh w=0.5u l=33.5u b=0
xtop141 top140 top141 vss rhigh w=0.5u l=33.5u b=0
xtop142 top141 top142 vss rhigh w=0.5u l=33.5u b=0
xtop143 top142 top143 vss rhigh w=0.5u l=33.5u b=0
xtop144 top143 top144 vss rhigh w=0.5u l=33.5u b=0
xtop145 top144 top145 vss rhigh w=0.5u l=33.5u b=0
xtop146 top145 top146 vss rhigh w=0.5u l=33.5u b=0
xtop147 top146 top147 vss rhigh w=0.5u l=33.5u b=0
xtop148 top147 top148 vss rhigh w=0.5u l=33.5u b=0
xtop149 top148 top149 vss rhigh w=0.5u l=33.5u b=0
xtop150 top149 top150 vss rhigh w=0.5u l=33.5u b=0
xtop151 top150 top151 vss rhigh w=0.5u l=33.5u b=0
xtop152 top151 top152 vss rhigh w=0.5u l=33.5u b=0
xtop153 top152 top153 vss rhigh w=0.5u l=33.5u b=0
xtop154 top153 top154 vss rhigh w=0.5u l=33.5u b=0
xtop155 top154 top155 vss rhigh w=0.5u l=33.5u b=0
xtop156 top155 top156 vss rhigh w=0.5u l=33.5u b=0
xtop157 top156 top157 vss rhigh w=0.5u l=33.5u b=0
xtop158 top157 top158 vss rhigh w=0.5u l=33.5u b=0
xtop159 top158 top159 vss rhigh w=0.5u l=33.5u b=0
xtop160 top159 top160 vss rhigh w=0.5u l=33.5u b=0
xtop161 top160 tap vss rhigh w=0.5u l=33.5u b=0

* bottom leg, 41 units
xbottom1 tap bottom1 vss rhigh w=0.5u l=33.5u b=0
xbottom2 bottom1 bottom2 vss rhigh w=0.5u l=33.5u b=0
xbottom3 bottom2 bottom3 vss rhigh w=0.5u l=33.5u b=0
xbottom4 bottom3 bottom4 vss rhigh w=0.5u l=33.5u b=0
xbottom5 bottom4 bottom5 vss rhigh w=0.5u l=33.5u b=0
xbottom6 bottom5 bottom6 vss rhigh w=0.5u l=33.5u b=0
xbottom7 bottom6 bottom7 vss rhigh w=0.5u l=33.5u b=0
xbottom8 bottom7 bottom8 vss rhigh w=0.5u l=33.5u b=0
xbottom9 bottom8 bottom9 vss rhigh w=0.5u l=33.5u b=0
xbottom10 bottom9 bottom10 vss rhigh w=0.5u l=33.5u b=0
xbottom11 bottom10 bottom11 vss rhigh w=0.5u l=33.5u b=0
xbottom12 bottom11 bottom12 vss rhigh w=0.5u l=33.5u b=0
xbottom13 bottom12 bottom13 vss rhigh w=0.5u l=33.5u b=0
xbottom14 bottom13 bottom14 vss rhigh w=0.5u l=33.5u b=0
xbottom15 bottom14 bottom15 vss rhigh w=0.5u l=33.5u b=0
xbottom16 bottom15 bottom16 vss rhigh w=0.5u l=33.5u b=0
xbottom17 bottom16 bottom17 vss rhigh w=0.5u l=33.5u b=0
xbottom18 bottom17 bottom18 vss rhigh w=0.5u l=33.5u b=0
xbottom19 bottom18 bottom19 vss rhigh w=0.5u l=33.5u b=0
xbottom20 bottom19 bottom20 vss rhigh w=0.5u l=33.5u b=0
xbottom21 bottom20 bottom21 vss rhigh w=0.5u l=33.5u b=0
xbottom22 bottom21 bottom22 vss rhigh w=0.5u l=33.5u b=0
xbottom23 bottom22 bottom23 vss rhigh w=0.5u l=33.5u b=0
xbottom24 bottom23 bottom24 vss rhigh w=0.5u l=33.5u b=0
xbottom25 bottom24 bottom25 vss rhigh w=0.5u l=33.5u b=0
xbottom26 bottom25 bottom26 vss rhigh w=0.5u l=33.5u b=0
xbottom27 bottom26 bottom27 vss rhigh w=0.5u l=33.5u b=0
xbottom28 bottom27 bottom28 vss rhigh w=0.5u l=33.5u b=0
xbottom29 bottom28 bottom29 vss rhigh w=0.5u l=33.5u b=0
xbottom30 bottom29 bottom30 vss rhigh w=0.5u l=33.5u b=0
xbottom31 bottom30 bottom31 vss rhigh w=0.5u l=33.5u b=0
xbottom32 bottom31 bottom32 vss rhigh w=0.5u l=33.5u b=0
xbottom33 bottom32 bottom33 vss rhigh w=0.5u l=33.5u b=0
xbottom34 bottom33 bottom34 vss rhigh w=0.5u l=33.5u b=0
xbottom35 bottom34 bottom35 vss rhigh w=0.5u l=33.5u b=0
xbottom36 bottom35 bottom36 vss rhigh w=0.5u l=33.5u b=0
xbottom37 bottom36 bottom37 vss rhigh w=0.5u l=33.5u b=0
xbottom38 bottom37 bottom38 vss rhigh w=0.5u l=33.5u b=0
xbottom39 bottom38 bottom39 vss rhigh w=0.5u l=33.5u b=0
xbottom40 bottom39 bottom40 vss rhigh w=0.5u l=33.5u b=0
xbottom41 bottom40 short vss rhigh w=0.5u l=33.5u b=0

* Rs, one unit (2.4 % of the bottom leg)
xrs short vss vss rhigh w=0.5u l=33.5u b=0

* Rs is shorted while reset is asserted, which raises the rising threshold to about 2.96 V.
* The switch is 1 % of Rs when on, so the hysteresis is set by Rs alone.
xswitch short hys vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load along the string
cwire_top7 top7 vss 3.5f
cwire_top14 top14 vss 3.5f
cwire_top21 top21 vss 3.5f
cwire_top28 top28 vss 3.5f
cwire_top35 top35 vss 3.5f
cwire_top42 top42 vss 3.5f
cwire_top49 top49 vss 3.5f
cwire_top56 top56 vss 3.5f
cwire_top63 top63 vss 3.5f
cwire_top70 top70 vss 3.5f
cwire_top77 top77 vss 3.5f
cwire_top84 top84 vss 3.5f
cwire_top91 top91 vss 3.5f
cwire_top98 top98 vss 3.5f
cwire_top105 top105 vss 3.5f
cwire_top112 top112 vss 3.5f
cwire_top119 top119 vss 3.5f
cwire_top126 top126 vss 3.5f
cwire_top133 top133 vss 3.5f
cwire_top140 top140 vss 3.5f
cwire_top147 top147 vss 3.5f
cwire_top154 top154 vss 3.5f
cwire_bottom1 bottom1 vss 3.5f
cwire_bottom8 bottom8 vss 3.5f
cwire_bottom15 bottom15 vss 3.5f
cwire_bottom22 bottom22 vss 3.5f
cwire_bottom29 bottom29 vss 3.5f
cwire_bottom36 bottom36 vss 3.5f

.ends divider
