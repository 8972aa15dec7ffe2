* guess along the divider of the analog core (instance xdut) at the tt levels, where a first direct
* solve can leave the poly resistor model on a false state of kilovolts
.nodeset v(dhi)=0.966 v(dlo)=0.12 v(thr)=0.543
.nodeset v(xdut.xdiv.upper1)=0.913 v(xdut.xdiv.upper2)=0.860 v(xdut.xdiv.upper3)=0.807
.nodeset v(xdut.xdiv.upper4)=0.754 v(xdut.xdiv.upper5)=0.702 v(xdut.xdiv.upper6)=0.649
.nodeset v(xdut.xdiv.upper7)=0.596 v(xdut.xdiv.lower1)=0.490 v(xdut.xdiv.lower2)=0.437
.nodeset v(xdut.xdiv.lower3)=0.384 v(xdut.xdiv.lower4)=0.331 v(xdut.xdiv.lower5)=0.279
.nodeset v(xdut.xdiv.lower6)=0.226 v(xdut.xdiv.lower7)=0.173
