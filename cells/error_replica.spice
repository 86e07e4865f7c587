* error_replica: input capacitance of the error slicer with no current, the odd summer's dummy load

.subckt error_replica dp dn vdd vss

* The input devices of the error slicer with base and emitter tied, so only their
* base-collector junctions load the summer, at the collector level of the real stage.
xqp1 vdd dp dp vss npn13G2 Nx=1 selft=0
xqp2 vdd dp dp vss npn13G2 Nx=1 selft=0
xqp3 vdd dp dp vss npn13G2 Nx=1 selft=0
xqp4 vdd dp dp vss npn13G2 Nx=1 selft=0
xqn1 vdd dn dn vss npn13G2 Nx=1 selft=0
xqn2 vdd dn dn vss npn13G2 Nx=1 selft=0
xqn3 vdd dn dn vss npn13G2 Nx=1 selft=0
xqn4 vdd dn dn vss npn13G2 Nx=1 selft=0

* the rest of the running stage's input capacitance: Miller share of Cbc and the part of Cbe
* that the degeneration does not bootstrap
xcp dp vss cap_cmim w=2.2u l=2.2u
xcn dn vss cap_cmim w=2.2u l=2.2u

.ends error_replica
