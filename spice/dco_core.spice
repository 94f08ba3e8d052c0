.include dco_row.spice

.subckt dco_core OUT VP VDD VSS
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

* MAIN CHAIN
xinv1 OUT stage1 VDD VSS dco_inv
xinv2 stage1 stage2 VDD VSS dco_inv
xinv3 stage2 stage3 VDD VSS dco_inv
xinv4 stage3 stage4 VDD VSS dco_inv
xinv5 stage4 OUT VDD VSS dco_inv

* PROPORTIONAL CELLS
xprop1 OUT stage1 VP VDD VSS dco_prop
xprop2 stage1 stage2 VP VDD VSS dco_prop
xprop3 stage2 stage3 VP VDD VSS dco_prop
xprop4 stage3 stage4 VP VDD VSS dco_prop
xprop5 stage4 OUT VP VDD VSS dco_prop

* FINE ROW
xfine0 OUT stage1 FEN0 VDD VSS dco_fine
xfine1 stage1 stage2 FEN1 VDD VSS dco_fine
xfine2 stage2 stage3 FEN2 VDD VSS dco_fine
xfine3 stage3 stage4 FEN3 VDD VSS dco_fine
xfine4 stage4 OUT FEN4 VDD VSS dco_fine
xfine5 OUT stage1 FEN5 VDD VSS dco_fine
xfine6 stage1 stage2 FEN6 VDD VSS dco_fine
xfine7 stage2 stage3 FEN7 VDD VSS dco_fine
xfine8 stage3 stage4 FEN8 VDD VSS dco_fine
xfine9 stage4 OUT FEN9 VDD VSS dco_fine

* MATRIX
* Row r holds CEN5r to CEN5r+4, one cell a stage, so a thermometer code
* fills each row across the five stages before the next row starts.
xrow0 stage1 stage2 stage3 stage4 OUT CEN0 CEN1 CEN2 CEN3 CEN4 VDD VSS dco_row
xrow1 stage1 stage2 stage3 stage4 OUT CEN5 CEN6 CEN7 CEN8 CEN9 VDD VSS dco_row
xrow2 stage1 stage2 stage3 stage4 OUT CEN10 CEN11 CEN12 CEN13 CEN14 VDD VSS dco_row
xrow3 stage1 stage2 stage3 stage4 OUT CEN15 CEN16 CEN17 CEN18 CEN19 VDD VSS dco_row
xrow4 stage1 stage2 stage3 stage4 OUT CEN20 CEN21 CEN22 CEN23 CEN24 VDD VSS dco_row
xrow5 stage1 stage2 stage3 stage4 OUT CEN25 CEN26 CEN27 CEN28 CEN29 VDD VSS dco_row
xrow6 stage1 stage2 stage3 stage4 OUT CEN30 CEN31 CEN32 CEN33 CEN34 VDD VSS dco_row
xrow7 stage1 stage2 stage3 stage4 OUT CEN35 CEN36 CEN37 CEN38 CEN39 VDD VSS dco_row
xrow8 stage1 stage2 stage3 stage4 OUT CEN40 CEN41 CEN42 CEN43 CEN44 VDD VSS dco_row
xrow9 stage1 stage2 stage3 stage4 OUT CEN45 CEN46 CEN47 CEN48 CEN49 VDD VSS dco_row
xrow10 stage1 stage2 stage3 stage4 OUT CEN50 CEN51 CEN52 CEN53 CEN54 VDD VSS dco_row
xrow11 stage1 stage2 stage3 stage4 OUT CEN55 CEN56 CEN57 CEN58 CEN59 VDD VSS dco_row
xrow12 stage1 stage2 stage3 stage4 OUT CEN60 CEN61 CEN62 CEN63 CEN64 VDD VSS dco_row
xrow13 stage1 stage2 stage3 stage4 OUT CEN65 CEN66 CEN67 CEN68 CEN69 VDD VSS dco_row
xrow14 stage1 stage2 stage3 stage4 OUT CEN70 CEN71 CEN72 CEN73 CEN74 VDD VSS dco_row
xrow15 stage1 stage2 stage3 stage4 OUT CEN75 CEN76 CEN77 CEN78 CEN79 VDD VSS dco_row
xrow16 stage1 stage2 stage3 stage4 OUT CEN80 CEN81 CEN82 CEN83 CEN84 VDD VSS dco_row
xrow17 stage1 stage2 stage3 stage4 OUT CEN85 CEN86 CEN87 CEN88 CEN89 VDD VSS dco_row
xrow18 stage1 stage2 stage3 stage4 OUT CEN90 CEN91 CEN92 CEN93 CEN94 VDD VSS dco_row
xrow19 stage1 stage2 stage3 stage4 OUT CEN95 CEN96 CEN97 CEN98 CEN99 VDD VSS dco_row
xrow20 stage1 stage2 stage3 stage4 OUT CEN100 CEN101 CEN102 CEN103 CEN104 VDD VSS dco_row
xrow21 stage1 stage2 stage3 stage4 OUT CEN105 CEN106 CEN107 CEN108 CEN109 VDD VSS dco_row
xrow22 stage1 stage2 stage3 stage4 OUT CEN110 CEN111 CEN112 CEN113 CEN114 VDD VSS dco_row
xrow23 stage1 stage2 stage3 stage4 OUT CEN115 CEN116 CEN117 CEN118 CEN119 VDD VSS dco_row
xrow24 stage1 stage2 stage3 stage4 OUT CEN120 CEN121 CEN122 CEN123 CEN124 VDD VSS dco_row
xrow25 stage1 stage2 stage3 stage4 OUT CEN125 CEN126 CEN127 CEN128 CEN129 VDD VSS dco_row
xrow26 stage1 stage2 stage3 stage4 OUT CEN130 CEN131 CEN132 CEN133 CEN134 VDD VSS dco_row
xrow27 stage1 stage2 stage3 stage4 OUT CEN135 CEN136 CEN137 CEN138 CEN139 VDD VSS dco_row
xrow28 stage1 stage2 stage3 stage4 OUT CEN140 CEN141 CEN142 CEN143 CEN144 VDD VSS dco_row
xrow29 stage1 stage2 stage3 stage4 OUT CEN145 CEN146 CEN147 CEN148 CEN149 VDD VSS dco_row
xrow30 stage1 stage2 stage3 stage4 OUT CEN150 CEN151 CEN152 CEN153 CEN154 VDD VSS dco_row
xrow31 stage1 stage2 stage3 stage4 OUT CEN155 CEN156 CEN157 CEN158 CEN159 VDD VSS dco_row
xrow32 stage1 stage2 stage3 stage4 OUT CEN160 CEN161 CEN162 CEN163 CEN164 VDD VSS dco_row
xrow33 stage1 stage2 stage3 stage4 OUT CEN165 CEN166 CEN167 CEN168 CEN169 VDD VSS dco_row
xrow34 stage1 stage2 stage3 stage4 OUT CEN170 CEN171 CEN172 CEN173 CEN174 VDD VSS dco_row
xrow35 stage1 stage2 stage3 stage4 OUT CEN175 CEN176 CEN177 CEN178 CEN179 VDD VSS dco_row
xrow36 stage1 stage2 stage3 stage4 OUT CEN180 CEN181 CEN182 CEN183 CEN184 VDD VSS dco_row
xrow37 stage1 stage2 stage3 stage4 OUT CEN185 CEN186 CEN187 CEN188 CEN189 VDD VSS dco_row
xrow38 stage1 stage2 stage3 stage4 OUT CEN190 CEN191 CEN192 CEN193 CEN194 VDD VSS dco_row
xrow39 stage1 stage2 stage3 stage4 OUT CEN195 CEN196 CEN197 CEN198 CEN199 VDD VSS dco_row
xrow40 stage1 stage2 stage3 stage4 OUT CEN200 CEN201 CEN202 CEN203 CEN204 VDD VSS dco_row
xrow41 stage1 stage2 stage3 stage4 OUT CEN205 CEN206 CEN207 CEN208 CEN209 VDD VSS dco_row
xrow42 stage1 stage2 stage3 stage4 OUT CEN210 CEN211 CEN212 CEN213 CEN214 VDD VSS dco_row
xrow43 stage1 stage2 stage3 stage4 OUT CEN215 CEN216 CEN217 CEN218 CEN219 VDD VSS dco_row
xrow44 stage1 stage2 stage3 stage4 OUT CEN220 CEN221 CEN222 CEN223 CEN224 VDD VSS dco_row
xrow45 stage1 stage2 stage3 stage4 OUT CEN225 CEN226 CEN227 CEN228 CEN229 VDD VSS dco_row
xrow46 stage1 stage2 stage3 stage4 OUT CEN230 CEN231 CEN232 CEN233 CEN234 VDD VSS dco_row
xrow47 stage1 stage2 stage3 stage4 OUT CEN235 CEN236 CEN237 CEN238 CEN239 VDD VSS dco_row
xrow48 stage1 stage2 stage3 stage4 OUT CEN240 CEN241 CEN242 CEN243 CEN244 VDD VSS dco_row
xrow49 stage1 stage2 stage3 stage4 OUT CEN245 CEN246 CEN247 CEN248 CEN249 VDD VSS dco_row
xrow50 stage1 stage2 stage3 stage4 OUT CEN250 CEN251 CEN252 CEN253 CEN254 VDD VSS dco_row

* WIRE ESTIMATES
* A stage net runs the height of its own column and of the next one, about
* 2 x 200 um of met2 at 0.15 fF/um for 59 cell pitches of 3.4 um. OUT also
* crosses the array back to stage 1 and out to the buffer tap. Kit MIM
* capacitors stand in for the wire so that the estimate follows the capacitance
* corner, and they go once the core is drawn and extracted.
xwire1 stage1 VSS sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xwire2 stage2 VSS sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xwire3 stage3 VSS sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xwire4 stage4 VSS sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xwire5 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
.ends dco_core
