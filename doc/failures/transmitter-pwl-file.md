# PWL source cannot read a data file

ngspice 45 refuses `PWL file="..."` on a voltage source ("parameter value out of range or the wrong type"). The XSPICE filesource model reads a file but returned 0 V after its last point in a quick check, where a PWL holds its last value.

The transmitter therefore writes the points as continuation lines (each beginning with `+`) in a data file and places an `.include` of it between the source's `PWL(` line and a closing `+ )` line. ngspice expands includes before it joins continuation lines, so the points become the PWL's own. The transmitter tests check the bits, the levels and the edges that come out of it.
