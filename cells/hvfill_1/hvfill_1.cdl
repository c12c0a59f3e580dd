* hvfill_1: one site of rails and wells.  No devices.
* VNW / VPW: the cell carries a piece of the row's NWell and of its p-substrate that no tie joins
* to a rail inside the cell (lurdet.cellcheck.well_nets of its layout; tests/test_lvs.py checks
* it), so they are pins of their own, tied to VDD / VSS at the block level as a logic cell's.
.SUBCKT hvfill_1 VDD VSS VNW VPW
.ENDS hvfill_1
