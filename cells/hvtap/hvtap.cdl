* hvtap: substrate tie to VSS, NWell tie to VDD.  No devices.
* No VNW / VPW pins: the cell's NWell reaches its VDD rail through the N+ tie and the
* p-substrate its VSS rail through the P+ tie, inside the cell, so its wells are the nets VDD and
* VSS (lurdet.cellcheck.well_nets of its layout; tests/test_lvs.py checks it).
.SUBCKT hvtap VDD VSS
.ENDS hvtap
