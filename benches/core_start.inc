* operating point of the analog core (instance xdut) for the benches that start from one
*
* Newton starts from a guess along the divider at the tt levels of the cascoded cell (levels bench: dhi
* 1.0135 V, dlo 0.0577 V), because a first direct solve can leave the poly resistor model on a false state
* of kilovolts. From there ngspice steps gmin down without the direct solve. Source stepping alone, used
* before, lost the followers' compensation node (a singular matrix at xflo.zero or xfhi.xr1), whose only
* dc path is the poly nulling resistor, and the next iterate overflowed that model's voltage term (Error:
* out of range for ^) in sample 13 of the offset bench at reltol 1e-3 and in sample 1 at 1e-4; gmin
* stepping holds every node to ground while it starts, and gave all 30 offset samples at tt with no error
* and the same levels as source stepping where both ran.
.option noopiter
.nodeset v(dhi)=1.014 v(dlo)=0.058 v(thr)=0.536
.nodeset v(xdut.xdiv.upper1)=0.954 v(xdut.xdiv.upper2)=0.894 v(xdut.xdiv.upper3)=0.834
.nodeset v(xdut.xdiv.upper4)=0.775 v(xdut.xdiv.upper5)=0.715 v(xdut.xdiv.upper6)=0.655
.nodeset v(xdut.xdiv.upper7)=0.595 v(xdut.xdiv.lower1)=0.476 v(xdut.xdiv.lower2)=0.416
.nodeset v(xdut.xdiv.lower3)=0.356 v(xdut.xdiv.lower4)=0.297 v(xdut.xdiv.lower5)=0.237
.nodeset v(xdut.xdiv.lower6)=0.177 v(xdut.xdiv.lower7)=0.117
