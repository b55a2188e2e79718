.subckt dac thr3 thr2 thr1 thr0 vref base tap pd vdda vss

* STRING SWITCH
* The switch is placed at the top, with its well on vref and its gate on pd,
* because a string left at vref in power-down forward-biases the multiplexer
* PMOS drains into the collapsed rail and feeds it from vref.
xmswitch head pd vref vref sg13_lv_pmos w=2u l=0.13u ; 3 kohm at slow, far below Ru

* TOP SECTION
* All 330 units of the string are equal, so every tap is a fixed ratio of vref.
xrtop1 head top1 vss rhigh w=1u l=15.3u b=0 ; 22.8 kohm unit, 1.5 % sigma
xrtop2 top1 top2 vss rhigh w=1u l=15.3u b=0
xrtop3 top2 top3 vss rhigh w=1u l=15.3u b=0
xrtop4 top3 top4 vss rhigh w=1u l=15.3u b=0
xrtop5 top4 top5 vss rhigh w=1u l=15.3u b=0
xrtop6 top5 top6 vss rhigh w=1u l=15.3u b=0
xrtop7 top6 top7 vss rhigh w=1u l=15.3u b=0
xrtop8 top7 top8 vss rhigh w=1u l=15.3u b=0
xrtop9 top8 top9 vss rhigh w=1u l=15.3u b=0
xrtop10 top9 top10 vss rhigh w=1u l=15.3u b=0
xrtop11 top10 top11 vss rhigh w=1u l=15.3u b=0
xrtop12 top11 top12 vss rhigh w=1u l=15.3u b=0
xrtop13 top12 top13 vss rhigh w=1u l=15.3u b=0
xrtop14 top13 top14 vss rhigh w=1u l=15.3u b=0
xrtop15 top14 step16 vss rhigh w=1u l=15.3u b=0

* THRESHOLD STEPS
xrstep16 step16 step15 vss rhigh w=1u l=15.3u b=0
xrstep15 step15 step14 vss rhigh w=1u l=15.3u b=0
xrstep14 step14 step13 vss rhigh w=1u l=15.3u b=0
xrstep13 step13 step12 vss rhigh w=1u l=15.3u b=0
xrstep12 step12 step11 vss rhigh w=1u l=15.3u b=0
xrstep11 step11 step10 vss rhigh w=1u l=15.3u b=0
xrstep10 step10 step9 vss rhigh w=1u l=15.3u b=0
xrstep9 step9 step8 vss rhigh w=1u l=15.3u b=0
xrstep8 step8 step7 vss rhigh w=1u l=15.3u b=0
xrstep7 step7 step6 vss rhigh w=1u l=15.3u b=0
xrstep6 step6 step5 vss rhigh w=1u l=15.3u b=0
xrstep5 step5 step4 vss rhigh w=1u l=15.3u b=0
xrstep4 step4 step3 vss rhigh w=1u l=15.3u b=0
xrstep3 step3 step2 vss rhigh w=1u l=15.3u b=0
xrstep2 step2 step1 vss rhigh w=1u l=15.3u b=0
xrstep1 step1 base vss rhigh w=1u l=15.3u b=0

* BOTTOM SECTION
xrbottom299 base bottom298 vss rhigh w=1u l=15.3u b=0
xrbottom298 bottom298 bottom297 vss rhigh w=1u l=15.3u b=0
xrbottom297 bottom297 bottom296 vss rhigh w=1u l=15.3u b=0
xrbottom296 bottom296 bottom295 vss rhigh w=1u l=15.3u b=0
xrbottom295 bottom295 bottom294 vss rhigh w=1u l=15.3u b=0
xrbottom294 bottom294 bottom293 vss rhigh w=1u l=15.3u b=0
xrbottom293 bottom293 bottom292 vss rhigh w=1u l=15.3u b=0
xrbottom292 bottom292 bottom291 vss rhigh w=1u l=15.3u b=0
xrbottom291 bottom291 bottom290 vss rhigh w=1u l=15.3u b=0
xrbottom290 bottom290 bottom289 vss rhigh w=1u l=15.3u b=0
xrbottom289 bottom289 bottom288 vss rhigh w=1u l=15.3u b=0
xrbottom288 bottom288 bottom287 vss rhigh w=1u l=15.3u b=0
xrbottom287 bottom287 bottom286 vss rhigh w=1u l=15.3u b=0
xrbottom286 bottom286 bottom285 vss rhigh w=1u l=15.3u b=0
xrbottom285 bottom285 bottom284 vss rhigh w=1u l=15.3u b=0
xrbottom284 bottom284 bottom283 vss rhigh w=1u l=15.3u b=0
xrbottom283 bottom283 bottom282 vss rhigh w=1u l=15.3u b=0
xrbottom282 bottom282 bottom281 vss rhigh w=1u l=15.3u b=0
xrbottom281 bottom281 bottom280 vss rhigh w=1u l=15.3u b=0
xrbottom280 bottom280 bottom279 vss rhigh w=1u l=15.3u b=0
xrbottom279 bottom279 bottom278 vss rhigh w=1u l=15.3u b=0
xrbottom278 bottom278 bottom277 vss rhigh w=1u l=15.3u b=0
xrbottom277 bottom277 bottom276 vss rhigh w=1u l=15.3u b=0
xrbottom276 bottom276 bottom275 vss rhigh w=1u l=15.3u b=0
xrbottom275 bottom275 bottom274 vss rhigh w=1u l=15.3u b=0
xrbottom274 bottom274 bottom273 vss rhigh w=1u l=15.3u b=0
xrbottom273 bottom273 bottom272 vss rhigh w=1u l=15.3u b=0
xrbottom272 bottom272 bottom271 vss rhigh w=1u l=15.3u b=0
xrbottom271 bottom271 bottom270 vss rhigh w=1u l=15.3u b=0
xrbottom270 bottom270 bottom269 vss rhigh w=1u l=15.3u b=0
xrbottom269 bottom269 bottom268 vss rhigh w=1u l=15.3u b=0
xrbottom268 bottom268 bottom267 vss rhigh w=1u l=15.3u b=0
xrbottom267 bottom267 bottom266 vss rhigh w=1u l=15.3u b=0
xrbottom266 bottom266 bottom265 vss rhigh w=1u l=15.3u b=0
xrbottom265 bottom265 bottom264 vss rhigh w=1u l=15.3u b=0
xrbottom264 bottom264 bottom263 vss rhigh w=1u l=15.3u b=0
xrbottom263 bottom263 bottom262 vss rhigh w=1u l=15.3u b=0
xrbottom262 bottom262 bottom261 vss rhigh w=1u l=15.3u b=0
xrbottom261 bottom261 bottom260 vss rhigh w=1u l=15.3u b=0
xrbottom260 bottom260 bottom259 vss rhigh w=1u l=15.3u b=0
xrbottom259 bottom259 bottom258 vss rhigh w=1u l=15.3u b=0
xrbottom258 bottom258 bottom257 vss rhigh w=1u l=15.3u b=0
xrbottom257 bottom257 bottom256 vss rhigh w=1u l=15.3u b=0
xrbottom256 bottom256 bottom255 vss rhigh w=1u l=15.3u b=0
xrbottom255 bottom255 bottom254 vss rhigh w=1u l=15.3u b=0
xrbottom254 bottom254 bottom253 vss rhigh w=1u l=15.3u b=0
xrbottom253 bottom253 bottom252 vss rhigh w=1u l=15.3u b=0
xrbottom252 bottom252 bottom251 vss rhigh w=1u l=15.3u b=0
xrbottom251 bottom251 bottom250 vss rhigh w=1u l=15.3u b=0
xrbottom250 bottom250 bottom249 vss rhigh w=1u l=15.3u b=0
xrbottom249 bottom249 bottom248 vss rhigh w=1u l=15.3u b=0
xrbottom248 bottom248 bottom247 vss rhigh w=1u l=15.3u b=0
xrbottom247 bottom247 bottom246 vss rhigh w=1u l=15.3u b=0
xrbottom246 bottom246 bottom245 vss rhigh w=1u l=15.3u b=0
xrbottom245 bottom245 bottom244 vss rhigh w=1u l=15.3u b=0
xrbottom244 bottom244 bottom243 vss rhigh w=1u l=15.3u b=0
xrbottom243 bottom243 bottom242 vss rhigh w=1u l=15.3u b=0
xrbottom242 bottom242 bottom241 vss rhigh w=1u l=15.3u b=0
xrbottom241 bottom241 bottom240 vss rhigh w=1u l=15.3u b=0
xrbottom240 bottom240 bottom239 vss rhigh w=1u l=15.3u b=0
xrbottom239 bottom239 bottom238 vss rhigh w=1u l=15.3u b=0
xrbottom238 bottom238 bottom237 vss rhigh w=1u l=15.3u b=0
xrbottom237 bottom237 bottom236 vss rhigh w=1u l=15.3u b=0
xrbottom236 bottom236 bottom235 vss rhigh w=1u l=15.3u b=0
xrbottom235 bottom235 bottom234 vss rhigh w=1u l=15.3u b=0
xrbottom234 bottom234 bottom233 vss rhigh w=1u l=15.3u b=0
xrbottom233 bottom233 bottom232 vss rhigh w=1u l=15.3u b=0
xrbottom232 bottom232 bottom231 vss rhigh w=1u l=15.3u b=0
xrbottom231 bottom231 bottom230 vss rhigh w=1u l=15.3u b=0
xrbottom230 bottom230 bottom229 vss rhigh w=1u l=15.3u b=0
xrbottom229 bottom229 bottom228 vss rhigh w=1u l=15.3u b=0
xrbottom228 bottom228 bottom227 vss rhigh w=1u l=15.3u b=0
xrbottom227 bottom227 bottom226 vss rhigh w=1u l=15.3u b=0
xrbottom226 bottom226 bottom225 vss rhigh w=1u l=15.3u b=0
xrbottom225 bottom225 bottom224 vss rhigh w=1u l=15.3u b=0
xrbottom224 bottom224 bottom223 vss rhigh w=1u l=15.3u b=0
xrbottom223 bottom223 bottom222 vss rhigh w=1u l=15.3u b=0
xrbottom222 bottom222 bottom221 vss rhigh w=1u l=15.3u b=0
xrbottom221 bottom221 bottom220 vss rhigh w=1u l=15.3u b=0
xrbottom220 bottom220 bottom219 vss rhigh w=1u l=15.3u b=0
xrbottom219 bottom219 bottom218 vss rhigh w=1u l=15.3u b=0
xrbottom218 bottom218 bottom217 vss rhigh w=1u l=15.3u b=0
xrbottom217 bottom217 bottom216 vss rhigh w=1u l=15.3u b=0
xrbottom216 bottom216 bottom215 vss rhigh w=1u l=15.3u b=0
xrbottom215 bottom215 bottom214 vss rhigh w=1u l=15.3u b=0
xrbottom214 bottom214 bottom213 vss rhigh w=1u l=15.3u b=0
xrbottom213 bottom213 bottom212 vss rhigh w=1u l=15.3u b=0
xrbottom212 bottom212 bottom211 vss rhigh w=1u l=15.3u b=0
xrbottom211 bottom211 bottom210 vss rhigh w=1u l=15.3u b=0
xrbottom210 bottom210 bottom209 vss rhigh w=1u l=15.3u b=0
xrbottom209 bottom209 bottom208 vss rhigh w=1u l=15.3u b=0
xrbottom208 bottom208 bottom207 vss rhigh w=1u l=15.3u b=0
xrbottom207 bottom207 bottom206 vss rhigh w=1u l=15.3u b=0
xrbottom206 bottom206 bottom205 vss rhigh w=1u l=15.3u b=0
xrbottom205 bottom205 bottom204 vss rhigh w=1u l=15.3u b=0
xrbottom204 bottom204 bottom203 vss rhigh w=1u l=15.3u b=0
xrbottom203 bottom203 bottom202 vss rhigh w=1u l=15.3u b=0
xrbottom202 bottom202 bottom201 vss rhigh w=1u l=15.3u b=0
xrbottom201 bottom201 bottom200 vss rhigh w=1u l=15.3u b=0
xrbottom200 bottom200 bottom199 vss rhigh w=1u l=15.3u b=0
xrbottom199 bottom199 bottom198 vss rhigh w=1u l=15.3u b=0
xrbottom198 bottom198 bottom197 vss rhigh w=1u l=15.3u b=0
xrbottom197 bottom197 bottom196 vss rhigh w=1u l=15.3u b=0
xrbottom196 bottom196 bottom195 vss rhigh w=1u l=15.3u b=0
xrbottom195 bottom195 bottom194 vss rhigh w=1u l=15.3u b=0
xrbottom194 bottom194 bottom193 vss rhigh w=1u l=15.3u b=0
xrbottom193 bottom193 bottom192 vss rhigh w=1u l=15.3u b=0
xrbottom192 bottom192 bottom191 vss rhigh w=1u l=15.3u b=0
xrbottom191 bottom191 bottom190 vss rhigh w=1u l=15.3u b=0
xrbottom190 bottom190 bottom189 vss rhigh w=1u l=15.3u b=0
xrbottom189 bottom189 bottom188 vss rhigh w=1u l=15.3u b=0
xrbottom188 bottom188 bottom187 vss rhigh w=1u l=15.3u b=0
xrbottom187 bottom187 bottom186 vss rhigh w=1u l=15.3u b=0
xrbottom186 bottom186 bottom185 vss rhigh w=1u l=15.3u b=0
xrbottom185 bottom185 bottom184 vss rhigh w=1u l=15.3u b=0
xrbottom184 bottom184 bottom183 vss rhigh w=1u l=15.3u b=0
xrbottom183 bottom183 bottom182 vss rhigh w=1u l=15.3u b=0
xrbottom182 bottom182 bottom181 vss rhigh w=1u l=15.3u b=0
xrbottom181 bottom181 bottom180 vss rhigh w=1u l=15.3u b=0
xrbottom180 bottom180 bottom179 vss rhigh w=1u l=15.3u b=0
xrbottom179 bottom179 bottom178 vss rhigh w=1u l=15.3u b=0
xrbottom178 bottom178 bottom177 vss rhigh w=1u l=15.3u b=0
xrbottom177 bottom177 bottom176 vss rhigh w=1u l=15.3u b=0
xrbottom176 bottom176 bottom175 vss rhigh w=1u l=15.3u b=0
xrbottom175 bottom175 bottom174 vss rhigh w=1u l=15.3u b=0
xrbottom174 bottom174 bottom173 vss rhigh w=1u l=15.3u b=0
xrbottom173 bottom173 bottom172 vss rhigh w=1u l=15.3u b=0
xrbottom172 bottom172 bottom171 vss rhigh w=1u l=15.3u b=0
xrbottom171 bottom171 bottom170 vss rhigh w=1u l=15.3u b=0
xrbottom170 bottom170 bottom169 vss rhigh w=1u l=15.3u b=0
xrbottom169 bottom169 bottom168 vss rhigh w=1u l=15.3u b=0
xrbottom168 bottom168 bottom167 vss rhigh w=1u l=15.3u b=0
xrbottom167 bottom167 bottom166 vss rhigh w=1u l=15.3u b=0
xrbottom166 bottom166 bottom165 vss rhigh w=1u l=15.3u b=0
xrbottom165 bottom165 bottom164 vss rhigh w=1u l=15.3u b=0
xrbottom164 bottom164 bottom163 vss rhigh w=1u l=15.3u b=0
xrbottom163 bottom163 bottom162 vss rhigh w=1u l=15.3u b=0
xrbottom162 bottom162 bottom161 vss rhigh w=1u l=15.3u b=0
xrbottom161 bottom161 bottom160 vss rhigh w=1u l=15.3u b=0
xrbottom160 bottom160 bottom159 vss rhigh w=1u l=15.3u b=0
xrbottom159 bottom159 bottom158 vss rhigh w=1u l=15.3u b=0
xrbottom158 bottom158 bottom157 vss rhigh w=1u l=15.3u b=0
xrbottom157 bottom157 bottom156 vss rhigh w=1u l=15.3u b=0
xrbottom156 bottom156 bottom155 vss rhigh w=1u l=15.3u b=0
xrbottom155 bottom155 bottom154 vss rhigh w=1u l=15.3u b=0
xrbottom154 bottom154 bottom153 vss rhigh w=1u l=15.3u b=0
xrbottom153 bottom153 bottom152 vss rhigh w=1u l=15.3u b=0
xrbottom152 bottom152 bottom151 vss rhigh w=1u l=15.3u b=0
xrbottom151 bottom151 bottom150 vss rhigh w=1u l=15.3u b=0
xrbottom150 bottom150 bottom149 vss rhigh w=1u l=15.3u b=0
xrbottom149 bottom149 bottom148 vss rhigh w=1u l=15.3u b=0
xrbottom148 bottom148 bottom147 vss rhigh w=1u l=15.3u b=0
xrbottom147 bottom147 bottom146 vss rhigh w=1u l=15.3u b=0
xrbottom146 bottom146 bottom145 vss rhigh w=1u l=15.3u b=0
xrbottom145 bottom145 bottom144 vss rhigh w=1u l=15.3u b=0
xrbottom144 bottom144 bottom143 vss rhigh w=1u l=15.3u b=0
xrbottom143 bottom143 bottom142 vss rhigh w=1u l=15.3u b=0
xrbottom142 bottom142 bottom141 vss rhigh w=1u l=15.3u b=0
xrbottom141 bottom141 bottom140 vss rhigh w=1u l=15.3u b=0
xrbottom140 bottom140 bottom139 vss rhigh w=1u l=15.3u b=0
xrbottom139 bottom139 bottom138 vss rhigh w=1u l=15.3u b=0
xrbottom138 bottom138 bottom137 vss rhigh w=1u l=15.3u b=0
xrbottom137 bottom137 bottom136 vss rhigh w=1u l=15.3u b=0
xrbottom136 bottom136 bottom135 vss rhigh w=1u l=15.3u b=0
xrbottom135 bottom135 bottom134 vss rhigh w=1u l=15.3u b=0
xrbottom134 bottom134 bottom133 vss rhigh w=1u l=15.3u b=0
xrbottom133 bottom133 bottom132 vss rhigh w=1u l=15.3u b=0
xrbottom132 bottom132 bottom131 vss rhigh w=1u l=15.3u b=0
xrbottom131 bottom131 bottom130 vss rhigh w=1u l=15.3u b=0
xrbottom130 bottom130 bottom129 vss rhigh w=1u l=15.3u b=0
xrbottom129 bottom129 bottom128 vss rhigh w=1u l=15.3u b=0
xrbottom128 bottom128 bottom127 vss rhigh w=1u l=15.3u b=0
xrbottom127 bottom127 bottom126 vss rhigh w=1u l=15.3u b=0
xrbottom126 bottom126 bottom125 vss rhigh w=1u l=15.3u b=0
xrbottom125 bottom125 bottom124 vss rhigh w=1u l=15.3u b=0
xrbottom124 bottom124 bottom123 vss rhigh w=1u l=15.3u b=0
xrbottom123 bottom123 bottom122 vss rhigh w=1u l=15.3u b=0
xrbottom122 bottom122 bottom121 vss rhigh w=1u l=15.3u b=0
xrbottom121 bottom121 bottom120 vss rhigh w=1u l=15.3u b=0
xrbottom120 bottom120 bottom119 vss rhigh w=1u l=15.3u b=0
xrbottom119 bottom119 bottom118 vss rhigh w=1u l=15.3u b=0
xrbottom118 bottom118 bottom117 vss rhigh w=1u l=15.3u b=0
xrbottom117 bottom117 bottom116 vss rhigh w=1u l=15.3u b=0
xrbottom116 bottom116 bottom115 vss rhigh w=1u l=15.3u b=0
xrbottom115 bottom115 bottom114 vss rhigh w=1u l=15.3u b=0
xrbottom114 bottom114 bottom113 vss rhigh w=1u l=15.3u b=0
xrbottom113 bottom113 bottom112 vss rhigh w=1u l=15.3u b=0
xrbottom112 bottom112 bottom111 vss rhigh w=1u l=15.3u b=0
xrbottom111 bottom111 bottom110 vss rhigh w=1u l=15.3u b=0
xrbottom110 bottom110 bottom109 vss rhigh w=1u l=15.3u b=0
xrbottom109 bottom109 bottom108 vss rhigh w=1u l=15.3u b=0
xrbottom108 bottom108 bottom107 vss rhigh w=1u l=15.3u b=0
xrbottom107 bottom107 bottom106 vss rhigh w=1u l=15.3u b=0
xrbottom106 bottom106 bottom105 vss rhigh w=1u l=15.3u b=0
xrbottom105 bottom105 bottom104 vss rhigh w=1u l=15.3u b=0
xrbottom104 bottom104 bottom103 vss rhigh w=1u l=15.3u b=0
xrbottom103 bottom103 bottom102 vss rhigh w=1u l=15.3u b=0
xrbottom102 bottom102 bottom101 vss rhigh w=1u l=15.3u b=0
xrbottom101 bottom101 bottom100 vss rhigh w=1u l=15.3u b=0
xrbottom100 bottom100 bottom99 vss rhigh w=1u l=15.3u b=0
xrbottom99 bottom99 bottom98 vss rhigh w=1u l=15.3u b=0
xrbottom98 bottom98 bottom97 vss rhigh w=1u l=15.3u b=0
xrbottom97 bottom97 bottom96 vss rhigh w=1u l=15.3u b=0
xrbottom96 bottom96 bottom95 vss rhigh w=1u l=15.3u b=0
xrbottom95 bottom95 bottom94 vss rhigh w=1u l=15.3u b=0
xrbottom94 bottom94 bottom93 vss rhigh w=1u l=15.3u b=0
xrbottom93 bottom93 bottom92 vss rhigh w=1u l=15.3u b=0
xrbottom92 bottom92 bottom91 vss rhigh w=1u l=15.3u b=0
xrbottom91 bottom91 bottom90 vss rhigh w=1u l=15.3u b=0
xrbottom90 bottom90 bottom89 vss rhigh w=1u l=15.3u b=0
xrbottom89 bottom89 bottom88 vss rhigh w=1u l=15.3u b=0
xrbottom88 bottom88 bottom87 vss rhigh w=1u l=15.3u b=0
xrbottom87 bottom87 bottom86 vss rhigh w=1u l=15.3u b=0
xrbottom86 bottom86 bottom85 vss rhigh w=1u l=15.3u b=0
xrbottom85 bottom85 bottom84 vss rhigh w=1u l=15.3u b=0
xrbottom84 bottom84 bottom83 vss rhigh w=1u l=15.3u b=0
xrbottom83 bottom83 bottom82 vss rhigh w=1u l=15.3u b=0
xrbottom82 bottom82 bottom81 vss rhigh w=1u l=15.3u b=0
xrbottom81 bottom81 bottom80 vss rhigh w=1u l=15.3u b=0
xrbottom80 bottom80 bottom79 vss rhigh w=1u l=15.3u b=0
xrbottom79 bottom79 bottom78 vss rhigh w=1u l=15.3u b=0
xrbottom78 bottom78 bottom77 vss rhigh w=1u l=15.3u b=0
xrbottom77 bottom77 bottom76 vss rhigh w=1u l=15.3u b=0
xrbottom76 bottom76 bottom75 vss rhigh w=1u l=15.3u b=0
xrbottom75 bottom75 bottom74 vss rhigh w=1u l=15.3u b=0
xrbottom74 bottom74 bottom73 vss rhigh w=1u l=15.3u b=0
xrbottom73 bottom73 bottom72 vss rhigh w=1u l=15.3u b=0
xrbottom72 bottom72 bottom71 vss rhigh w=1u l=15.3u b=0
xrbottom71 bottom71 bottom70 vss rhigh w=1u l=15.3u b=0
xrbottom70 bottom70 bottom69 vss rhigh w=1u l=15.3u b=0
xrbottom69 bottom69 bottom68 vss rhigh w=1u l=15.3u b=0
xrbottom68 bottom68 bottom67 vss rhigh w=1u l=15.3u b=0
xrbottom67 bottom67 bottom66 vss rhigh w=1u l=15.3u b=0
xrbottom66 bottom66 bottom65 vss rhigh w=1u l=15.3u b=0
xrbottom65 bottom65 bottom64 vss rhigh w=1u l=15.3u b=0
xrbottom64 bottom64 bottom63 vss rhigh w=1u l=15.3u b=0
xrbottom63 bottom63 bottom62 vss rhigh w=1u l=15.3u b=0
xrbottom62 bottom62 bottom61 vss rhigh w=1u l=15.3u b=0
xrbottom61 bottom61 bottom60 vss rhigh w=1u l=15.3u b=0
xrbottom60 bottom60 bottom59 vss rhigh w=1u l=15.3u b=0
xrbottom59 bottom59 bottom58 vss rhigh w=1u l=15.3u b=0
xrbottom58 bottom58 bottom57 vss rhigh w=1u l=15.3u b=0
xrbottom57 bottom57 bottom56 vss rhigh w=1u l=15.3u b=0
xrbottom56 bottom56 bottom55 vss rhigh w=1u l=15.3u b=0
xrbottom55 bottom55 bottom54 vss rhigh w=1u l=15.3u b=0
xrbottom54 bottom54 bottom53 vss rhigh w=1u l=15.3u b=0
xrbottom53 bottom53 bottom52 vss rhigh w=1u l=15.3u b=0
xrbottom52 bottom52 bottom51 vss rhigh w=1u l=15.3u b=0
xrbottom51 bottom51 bottom50 vss rhigh w=1u l=15.3u b=0
xrbottom50 bottom50 bottom49 vss rhigh w=1u l=15.3u b=0
xrbottom49 bottom49 bottom48 vss rhigh w=1u l=15.3u b=0
xrbottom48 bottom48 bottom47 vss rhigh w=1u l=15.3u b=0
xrbottom47 bottom47 bottom46 vss rhigh w=1u l=15.3u b=0
xrbottom46 bottom46 bottom45 vss rhigh w=1u l=15.3u b=0
xrbottom45 bottom45 bottom44 vss rhigh w=1u l=15.3u b=0
xrbottom44 bottom44 bottom43 vss rhigh w=1u l=15.3u b=0
xrbottom43 bottom43 bottom42 vss rhigh w=1u l=15.3u b=0
xrbottom42 bottom42 bottom41 vss rhigh w=1u l=15.3u b=0
xrbottom41 bottom41 bottom40 vss rhigh w=1u l=15.3u b=0
xrbottom40 bottom40 bottom39 vss rhigh w=1u l=15.3u b=0
xrbottom39 bottom39 bottom38 vss rhigh w=1u l=15.3u b=0
xrbottom38 bottom38 bottom37 vss rhigh w=1u l=15.3u b=0
xrbottom37 bottom37 bottom36 vss rhigh w=1u l=15.3u b=0
xrbottom36 bottom36 bottom35 vss rhigh w=1u l=15.3u b=0
xrbottom35 bottom35 bottom34 vss rhigh w=1u l=15.3u b=0
xrbottom34 bottom34 bottom33 vss rhigh w=1u l=15.3u b=0
xrbottom33 bottom33 bottom32 vss rhigh w=1u l=15.3u b=0
xrbottom32 bottom32 bottom31 vss rhigh w=1u l=15.3u b=0
xrbottom31 bottom31 bottom30 vss rhigh w=1u l=15.3u b=0
xrbottom30 bottom30 bottom29 vss rhigh w=1u l=15.3u b=0
xrbottom29 bottom29 bottom28 vss rhigh w=1u l=15.3u b=0
xrbottom28 bottom28 bottom27 vss rhigh w=1u l=15.3u b=0
xrbottom27 bottom27 bottom26 vss rhigh w=1u l=15.3u b=0
xrbottom26 bottom26 bottom25 vss rhigh w=1u l=15.3u b=0
xrbottom25 bottom25 bottom24 vss rhigh w=1u l=15.3u b=0
xrbottom24 bottom24 bottom23 vss rhigh w=1u l=15.3u b=0
xrbottom23 bottom23 bottom22 vss rhigh w=1u l=15.3u b=0
xrbottom22 bottom22 bottom21 vss rhigh w=1u l=15.3u b=0
xrbottom21 bottom21 bottom20 vss rhigh w=1u l=15.3u b=0
xrbottom20 bottom20 bottom19 vss rhigh w=1u l=15.3u b=0
xrbottom19 bottom19 bottom18 vss rhigh w=1u l=15.3u b=0
xrbottom18 bottom18 bottom17 vss rhigh w=1u l=15.3u b=0
xrbottom17 bottom17 bottom16 vss rhigh w=1u l=15.3u b=0
xrbottom16 bottom16 bottom15 vss rhigh w=1u l=15.3u b=0
xrbottom15 bottom15 bottom14 vss rhigh w=1u l=15.3u b=0
xrbottom14 bottom14 bottom13 vss rhigh w=1u l=15.3u b=0
xrbottom13 bottom13 bottom12 vss rhigh w=1u l=15.3u b=0
xrbottom12 bottom12 bottom11 vss rhigh w=1u l=15.3u b=0
xrbottom11 bottom11 bottom10 vss rhigh w=1u l=15.3u b=0
xrbottom10 bottom10 bottom9 vss rhigh w=1u l=15.3u b=0
xrbottom9 bottom9 bottom8 vss rhigh w=1u l=15.3u b=0
xrbottom8 bottom8 bottom7 vss rhigh w=1u l=15.3u b=0
xrbottom7 bottom7 bottom6 vss rhigh w=1u l=15.3u b=0
xrbottom6 bottom6 bottom5 vss rhigh w=1u l=15.3u b=0
xrbottom5 bottom5 bottom4 vss rhigh w=1u l=15.3u b=0
xrbottom4 bottom4 bottom3 vss rhigh w=1u l=15.3u b=0
xrbottom3 bottom3 bottom2 vss rhigh w=1u l=15.3u b=0
xrbottom2 bottom2 bottom1 vss rhigh w=1u l=15.3u b=0
xrbottom1 bottom1 vss vss rhigh w=1u l=15.3u b=0

* SELECT INVERTERS
xmselp0 thr0b thr0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln0 thr0b thr0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp1 thr1b thr1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln1 thr1b thr1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp2 thr2b thr2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln2 thr2b thr2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp3 thr3b thr3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln3 thr3b thr3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* MULTIPLEXER
* The multiplexer is kept apart from the string, which is shared between
* channels. Code n selects step n+1. Only the PMOS conducts at slow, so it
* sets the size.

* BIT 0
xmn0_0a step1 thr0b level0_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_0a step1 thr0 level0_0 vdda sg13_lv_pmos w=1u l=0.13u ; 12.5 kohm at slow, 50 kohm for the path
xmn0_0b step2 thr0 level0_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_0b step2 thr0b level0_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_1a step3 thr0b level0_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_1a step3 thr0 level0_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_1b step4 thr0 level0_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_1b step4 thr0b level0_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_2a step5 thr0b level0_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_2a step5 thr0 level0_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_2b step6 thr0 level0_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_2b step6 thr0b level0_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_3a step7 thr0b level0_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_3a step7 thr0 level0_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_3b step8 thr0 level0_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_3b step8 thr0b level0_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_4a step9 thr0b level0_4 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_4a step9 thr0 level0_4 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_4b step10 thr0 level0_4 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_4b step10 thr0b level0_4 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_5a step11 thr0b level0_5 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_5a step11 thr0 level0_5 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_5b step12 thr0 level0_5 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_5b step12 thr0b level0_5 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_6a step13 thr0b level0_6 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_6a step13 thr0 level0_6 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_6b step14 thr0 level0_6 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_6b step14 thr0b level0_6 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_7a step15 thr0b level0_7 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_7a step15 thr0 level0_7 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_7b step16 thr0 level0_7 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_7b step16 thr0b level0_7 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 1
xmn1_0a level0_0 thr1b level1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_0a level0_0 thr1 level1_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_0b level0_1 thr1 level1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_0b level0_1 thr1b level1_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_1a level0_2 thr1b level1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_1a level0_2 thr1 level1_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_1b level0_3 thr1 level1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_1b level0_3 thr1b level1_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_2a level0_4 thr1b level1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_2a level0_4 thr1 level1_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_2b level0_5 thr1 level1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_2b level0_5 thr1b level1_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_3a level0_6 thr1b level1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_3a level0_6 thr1 level1_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_3b level0_7 thr1 level1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_3b level0_7 thr1b level1_3 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 2
xmn2_0a level1_0 thr2b level2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_0a level1_0 thr2 level2_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_0b level1_1 thr2 level2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_0b level1_1 thr2b level2_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_1a level1_2 thr2b level2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_1a level1_2 thr2 level2_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_1b level1_3 thr2 level2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_1b level1_3 thr2b level2_1 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 3
xmn3_0a level2_0 thr3b tap vss sg13_lv_nmos w=0.5u l=0.13u
xmp3_0a level2_0 thr3 tap vdda sg13_lv_pmos w=1u l=0.13u
xmn3_0b level2_1 thr3 tap vss sg13_lv_nmos w=0.5u l=0.13u
xmp3_0b level2_1 thr3b tap vdda sg13_lv_pmos w=1u l=0.13u

.ends dac
