"""The block of use case 4 (Library design, section 11), step 1 form: an 8-bit shift register of the
library's level-converting flip-flops, its fixed gapless placement, and the two checks that judge it.

    netlist     the block's instances and nets, written as structural Verilog
    placement   gapless rows of summed widths in a fixed row order (chain or kinds), flipped alternately, taps
                checkered; Tcl and JSON for the flow
    gapless     fails a placement (JSON or DEF) whose rows have a gap, an overlap or a short row
    verilog_in  reads a structural Verilog netlist (the generated one, later the routed one)
    liberty_in  reads the pins, supplies and input_voltage groups of a Liberty file
    domain      rules R1 and R2 (Library design, section 2) on a netlist, with the Liberty and a port table
    via1grid    counts the routed block's signal Via1 on and off the routing grid
    report      each routed block's order, wire length, violations and off-grid Via1; fails on a violation
"""
