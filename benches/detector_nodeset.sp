* start the detector's tail nodes near their bias: from an all-zero start the direct
* operating-point solve diverges there and falls back to gmin stepping on every op
.nodeset v(xdut.xdetector.s)=0.41 v(xdut.xdetector.t1)=0.18 v(xdut.xdetector.t2)=0.34 v(xdut.xdetector.t3)=0.32 v(xdut.xdetector.t4)=0.33
