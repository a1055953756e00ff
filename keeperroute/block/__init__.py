"""The test block (issue 6): a pipeline that uses every cell of cells/LIBRARY.

``gen`` writes the block's Verilog, its behavioural reference, testbench, SDC and the ORFS
hook files from the cells' annotations; ``signoff`` runs the checks on ORFS's result.
"""
