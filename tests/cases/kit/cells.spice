* Hand-written subcircuits for the kit reader tests

.subckt long_ports A B
+ VGND VPWR
+   Y
* pull-down
M0 Y A VGND VGND nmos w=1u l=0.15u
M1 Y B VPWR VPWR pmos w=2u l=0.15u
.ends long_ports

.SUBCKT open_block A Y
M0 Y A 0 0 nmos w=1u l=0.15u

.subckt after_open A Y
R0 A Y 1k
.ends

.subckt last_open A Y
R0 A Y 1k
