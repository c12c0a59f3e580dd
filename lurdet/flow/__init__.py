"""The routed block: a chain of the library's logic cells taken through a plain OpenROAD Tcl flow
(block/flow.tcl), merged to GDS with klayout.db and signed off with the kit's DRC and deep LVS
(every cell kept as a cell; the tapless cells' well pins VNW / VPW tied to VDD / VSS).

    chain.py   the block netlist (block/chain.v)
    sdc.py     the block SDC from tech/spec.yaml (block/chain.sdc)
    config.py  every flow setting, from tech/row.yaml, tech/spec.yaml and lurdet.tech
    run.py     make block: openroad, merge, DRC, LVS, picture, summary
    merge.py   DEF + cell GDS -> block GDS
"""
