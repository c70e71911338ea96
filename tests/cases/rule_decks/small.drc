# Small KLayout deck for the rule reader tests
difftap.space(0.27, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.27um")
m2.with_area(0..0.0676).output("m2.6", "m2.6 : min. m2 area : 0.0676um²")
licon.interacting(poly).output("licon.5", "licon.5 : Licons may not overlap both poly and (diff or tap)")
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
nsdm.width(0.38, euclidian).output("nsdm.2", "nsdm.2 : min. nsdm width in periphery : 0.38um")
nsdm.width(0.38, euclidian).output("nsdm.2", "nsdm.2 : min. nsdm width in periphery : 0.38um")
poly.width(0.1, euclidian).output("twice.1", "twice.1 : first : 0.1um")
poly.width(0.2, euclidian).output("twice.1", "twice.1 : second : 0.2um")
# poly.width(0.5, euclidian).output("commented.1", "commented.1 : min. width : 0.5um")
