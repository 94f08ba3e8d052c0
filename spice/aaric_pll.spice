* dco_core comes from the deck: its schematic, spice/dco_core.spice, or the
* extracted drawn core in signoff's netlist.
.include divider.spice
.include detector.spice

.subckt aaric_pll REF CLK_OUT DIV CK4 EARLY VP VMID
+ T0 T1 T2 T3 P0 P1 P2 CP_EN VP_HOLD BIAS_EN VDD VSS
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9
+ CEN0 CEN1 CEN2 CEN3 CEN4 CEN5 CEN6 CEN7 CEN8 CEN9
+ CEN10 CEN11 CEN12 CEN13 CEN14 CEN15 CEN16 CEN17 CEN18 CEN19
+ CEN20 CEN21 CEN22 CEN23 CEN24 CEN25 CEN26 CEN27 CEN28 CEN29
+ CEN30 CEN31 CEN32 CEN33 CEN34 CEN35 CEN36 CEN37 CEN38 CEN39
+ CEN40 CEN41 CEN42 CEN43 CEN44 CEN45 CEN46 CEN47 CEN48 CEN49
+ CEN50 CEN51 CEN52 CEN53 CEN54 CEN55 CEN56 CEN57 CEN58 CEN59
+ CEN60 CEN61 CEN62 CEN63 CEN64 CEN65 CEN66 CEN67 CEN68 CEN69
+ CEN70 CEN71 CEN72 CEN73 CEN74 CEN75 CEN76 CEN77 CEN78 CEN79
+ CEN80 CEN81 CEN82 CEN83 CEN84 CEN85 CEN86 CEN87 CEN88 CEN89
+ CEN90 CEN91 CEN92 CEN93 CEN94 CEN95 CEN96 CEN97 CEN98 CEN99
+ CEN100 CEN101 CEN102 CEN103 CEN104 CEN105 CEN106 CEN107 CEN108 CEN109
+ CEN110 CEN111 CEN112 CEN113 CEN114 CEN115 CEN116 CEN117 CEN118 CEN119
+ CEN120 CEN121 CEN122 CEN123 CEN124 CEN125 CEN126 CEN127 CEN128 CEN129
+ CEN130 CEN131 CEN132 CEN133 CEN134 CEN135 CEN136 CEN137 CEN138 CEN139
+ CEN140 CEN141 CEN142 CEN143 CEN144 CEN145 CEN146 CEN147 CEN148 CEN149
+ CEN150 CEN151 CEN152 CEN153 CEN154 CEN155 CEN156 CEN157 CEN158 CEN159
+ CEN160 CEN161 CEN162 CEN163 CEN164 CEN165 CEN166 CEN167 CEN168 CEN169
+ CEN170 CEN171 CEN172 CEN173 CEN174 CEN175 CEN176 CEN177 CEN178 CEN179
+ CEN180 CEN181 CEN182 CEN183 CEN184 CEN185 CEN186 CEN187 CEN188 CEN189
+ CEN190 CEN191 CEN192 CEN193 CEN194 CEN195 CEN196 CEN197 CEN198 CEN199
+ CEN200 CEN201 CEN202 CEN203 CEN204 CEN205 CEN206 CEN207 CEN208 CEN209
+ CEN210 CEN211 CEN212 CEN213 CEN214 CEN215 CEN216 CEN217 CEN218 CEN219
+ CEN220 CEN221 CEN222 CEN223 CEN224 CEN225 CEN226 CEN227 CEN228 CEN229
+ CEN230 CEN231 CEN232 CEN233 CEN234 CEN235 CEN236 CEN237 CEN238 CEN239
+ CEN240 CEN241 CEN242 CEN243 CEN244 CEN245 CEN246 CEN247 CEN248 CEN249
+ CEN250 CEN251 CEN252 CEN253 CEN254

* OSCILLATOR AND OUTPUT
xdco RING VP VDD VSS
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9
+ CEN0 CEN1 CEN2 CEN3 CEN4 CEN5 CEN6 CEN7 CEN8 CEN9
+ CEN10 CEN11 CEN12 CEN13 CEN14 CEN15 CEN16 CEN17 CEN18 CEN19
+ CEN20 CEN21 CEN22 CEN23 CEN24 CEN25 CEN26 CEN27 CEN28 CEN29
+ CEN30 CEN31 CEN32 CEN33 CEN34 CEN35 CEN36 CEN37 CEN38 CEN39
+ CEN40 CEN41 CEN42 CEN43 CEN44 CEN45 CEN46 CEN47 CEN48 CEN49
+ CEN50 CEN51 CEN52 CEN53 CEN54 CEN55 CEN56 CEN57 CEN58 CEN59
+ CEN60 CEN61 CEN62 CEN63 CEN64 CEN65 CEN66 CEN67 CEN68 CEN69
+ CEN70 CEN71 CEN72 CEN73 CEN74 CEN75 CEN76 CEN77 CEN78 CEN79
+ CEN80 CEN81 CEN82 CEN83 CEN84 CEN85 CEN86 CEN87 CEN88 CEN89
+ CEN90 CEN91 CEN92 CEN93 CEN94 CEN95 CEN96 CEN97 CEN98 CEN99
+ CEN100 CEN101 CEN102 CEN103 CEN104 CEN105 CEN106 CEN107 CEN108 CEN109
+ CEN110 CEN111 CEN112 CEN113 CEN114 CEN115 CEN116 CEN117 CEN118 CEN119
+ CEN120 CEN121 CEN122 CEN123 CEN124 CEN125 CEN126 CEN127 CEN128 CEN129
+ CEN130 CEN131 CEN132 CEN133 CEN134 CEN135 CEN136 CEN137 CEN138 CEN139
+ CEN140 CEN141 CEN142 CEN143 CEN144 CEN145 CEN146 CEN147 CEN148 CEN149
+ CEN150 CEN151 CEN152 CEN153 CEN154 CEN155 CEN156 CEN157 CEN158 CEN159
+ CEN160 CEN161 CEN162 CEN163 CEN164 CEN165 CEN166 CEN167 CEN168 CEN169
+ CEN170 CEN171 CEN172 CEN173 CEN174 CEN175 CEN176 CEN177 CEN178 CEN179
+ CEN180 CEN181 CEN182 CEN183 CEN184 CEN185 CEN186 CEN187 CEN188 CEN189
+ CEN190 CEN191 CEN192 CEN193 CEN194 CEN195 CEN196 CEN197 CEN198 CEN199
+ CEN200 CEN201 CEN202 CEN203 CEN204 CEN205 CEN206 CEN207 CEN208 CEN209
+ CEN210 CEN211 CEN212 CEN213 CEN214 CEN215 CEN216 CEN217 CEN218 CEN219
+ CEN220 CEN221 CEN222 CEN223 CEN224 CEN225 CEN226 CEN227 CEN228 CEN229
+ CEN230 CEN231 CEN232 CEN233 CEN234 CEN235 CEN236 CEN237 CEN238 CEN239
+ CEN240 CEN241 CEN242 CEN243 CEN244 CEN245 CEN246 CEN247 CEN248 CEN249
+ CEN250 CEN251 CEN252 CEN253 CEN254 dco_core
xbuffer RING CLK_OUT VDD VSS buffer
xdivider CLK_OUT DIV P0 P1 P2 VDD VSS divider
xprescaler CLK_OUT CK4 VDD VSS prescaler

* DETECTOR AND PUMP
xdetector REF DIV EARLY VP VMID T0 T1 T2 T3 CP_EN VP_HOLD BIAS_EN VDD VSS detector

* WIRE ESTIMATES
cwire_clk CLK_OUT VSS 10f
cwire_div DIV VSS 12f
cwire_vp VP VSS 8f
.ends aaric_pll
