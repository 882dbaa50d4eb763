* maat-ladder in its receiver, behind the preceding stage
.include ../cells/maat_ladder.spice
.include pins.spice
Xpre cm port sig prestage
Xdut vdd 0 port cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82 maat_ladder_analog
