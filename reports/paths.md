# Whole timed paths of paths, OpenSTA against ngspice

Written by `anark paths` (anark 0.1.0). The build was make paths in .ci/run in a clean clone of commit f1f3138 under taskset -c 6,7 on 2026-12-21, over the sample library that the run had just built, with the committed full library's other cells.

The design paths.v was mapped by Yosys onto build/lib/sample/asap7sc7p5t_anark_SEQ_RVT_TT.lib, with the cells of lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib that it lacks, and onto the kit's asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz and asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz. The SPEF holds one RC ladder a net from the stated lengths and the flow's set_wire_rc values, and the SDC is paths.sdc. OpenSTA read the SDF that it wrote back in a second session with the same arrivals. The transistor-level run of the whole design, with the kit's netlist of every cell, came from ngspice. Each arrival runs from the launching clock edge at the clock port to the endpoint's 50% crossing, and a gated path must lie within 10% of ngspice. Where the launching clock passes through a cell, its arrival at the register's clock pin is held to the same bound.

| Path | Endpoint edge | OpenSTA (ps) | ngspice (ps) | Error | Gated |
|---|---|---|---|---|---|
| rising to falling flip-flop | rise | 76.02 | 74.95 | +1.43% | pass |
| rising to falling flip-flop | fall | 80.85 | 79.95 | +1.12% | pass |
| falling flip-flop to latch | rise | 73.22 | 71.70 | +2.13% | pass |
| falling flip-flop to latch | fall | 79.42 | 77.96 | +1.88% | pass |
| latch to gated flip-flop | rise | 69.21 | 67.60 | +2.38% | pass |
| latch to gated flip-flop | fall | 64.44 | 63.43 | +1.60% | pass |
| gated flip-flop to flip-flop with reset | rise | 90.90 | 90.56 | +0.38% | pass |
| gated flip-flop to flip-flop with reset | fall | 95.50 | 95.30 | +0.21% | pass |
| gated flip-flop to flip-flop with reset, clock at n3_DFFHQNx2_ASAP7_75t_R_QN/CLK | rise | 23.42 | 22.66 | +3.38% | pass |
| flip-flop with reset to falling flip-flop | rise | 75.39 | 73.84 | +2.10% | pass |
| flip-flop with reset to falling flip-flop | fall | 78.24 | 76.94 | +1.69% | pass |
| falling flip-flop through the kit's AND2 to y | rise | 96.82 | 95.46 | +1.43% | reported |
| falling flip-flop through the kit's AND2 to y | fall | 106.07 | 103.88 | +2.11% | reported |

Hand checks:

- SDF IOPATH n1_DFFHQNx2_ASAP7_75t_R_QN CLK QN rise: 72.2131 ps; DFFHQNx2_ASAP7_75t_R cell_rise read by hand at 27.4347 ps and 3.8660 fF: 72.2131 ps (-0.000%)
- SDF IOPATH n1_DFFHQNx2_ASAP7_75t_R_QN CLK QN fall: 77.0364 ps; DFFHQNx2_ASAP7_75t_R cell_fall read by hand at 27.4347 ps and 3.8704 fF: 77.0363 ps (+0.000%)
- SDF INTERCONNECT n1_DFFHQNx2_ASAP7_75t_R_QN/QN to n2_DFFLQNx1_ASAP7_75t_R_QN/D rise: 1.4628 ps; Elmore by hand over 20 um of signal wire, 0.6463 kohm x (3.4665 fF / 2 + 0.5422 fF): 1.4706 ps (-0.533%)
- SDF INTERCONNECT n1_DFFHQNx2_ASAP7_75t_R_QN/QN to n2_DFFLQNx1_ASAP7_75t_R_QN/D fall: 1.4639 ps; Elmore by hand over 20 um of signal wire, 0.6463 kohm x (3.4665 fF / 2 + 0.5438 fF): 1.4716 ps (-0.526%)

Not timed here: the clock gate's falling GCLK, which launches nothing in the design, and the clear and preset arcs of the flip-flop with a reset, whose pins are held inactive in the run.
