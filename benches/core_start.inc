* operating point of the analog core (instance xdut), by gmin stepping from a guess along the divider at the
* tt levels, because a direct solve or source stepping alone can leave the poly resistor model at kilovolts
.option noopiter
.nodeset v(dhi)=1.014 v(dlo)=0.058 v(thr)=0.536
.nodeset v(xdut.xdiv.upper1)=0.954 v(xdut.xdiv.upper2)=0.894 v(xdut.xdiv.upper3)=0.834
.nodeset v(xdut.xdiv.upper4)=0.775 v(xdut.xdiv.upper5)=0.715 v(xdut.xdiv.upper6)=0.655
.nodeset v(xdut.xdiv.upper7)=0.595 v(xdut.xdiv.lower1)=0.476 v(xdut.xdiv.lower2)=0.416
.nodeset v(xdut.xdiv.lower3)=0.356 v(xdut.xdiv.lower4)=0.297 v(xdut.xdiv.lower5)=0.237
.nodeset v(xdut.xdiv.lower6)=0.177 v(xdut.xdiv.lower7)=0.117
