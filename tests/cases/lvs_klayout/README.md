# Logs of the kit's KLayout LVS deck

match.txt, mismatch.txt and extraction_only.txt are layout logs (CELL.log) that the kit's run_lvs.py wrote on
this project's cells, cut down for the tests of stelvo/lvs_klayout.py:

| file | run |
|---|---|
| match.txt | stv_latch against its LVS form |
| mismatch.txt | stv_bias against its LVS form before the schematic carried the ntap1 and QB as Nx = 8 |
| extraction_only.txt | stv_latch with `--netlist ""`, which run_lvs.py turns into an extraction with no comparison |

The lines that count polygons per layer were dropped, and the machine paths were replaced by @GDS@, @NETLIST@
and @RUN@ (the tests put the netlist path back). garbled.txt is written by hand: a log in which no line has the
form that the verdict reads.
