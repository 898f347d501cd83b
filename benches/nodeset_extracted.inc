* Supply-relative nodesets for the OTA of the extracted core
* The plain numbers of nodeset.inc hold at 3.3 V. At 3.0 V and -20 C they sit
* 0.3 V off on these nodes, Newton fails and ngspice falls back to a transient
* operating point, which leaves the output offset unsettled near V0. These
* lines override them, for the extracted names only: a {} expression on a node
* that does not exist is a syntax error, so decks that include this file run
* on the extracted core and not with --schematic.
.nodeset v(xdut.xcore.xota_o1p)={vdd-0.82} v(xdut.xcore.xota_o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota_midp)={vdd-0.82} v(xdut.xcore.xota_midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota_loadp)={vdd-0.31} v(xdut.xcore.xota_loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota_pcas)={vdd-1.15}
