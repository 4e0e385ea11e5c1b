v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  faulty_pins.sym   Symbol with one pin fault on each pin but the first
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=good dir=in}
B 5 -102.5 -10 -97.5 -10 {name=flat dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=unled dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=across dir=out}
B 5 77.5 7.5 82.5 12.5 {name=inboard dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=short dir=inout}
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 100 -10 -80 -10 {}
L 7 100 10 80 10 {}
L 7 100 30 90 30 {}
