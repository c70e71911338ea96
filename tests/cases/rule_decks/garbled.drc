# KLayout deck with an output line cut short
difftap.space(0.27, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.27um")
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um
