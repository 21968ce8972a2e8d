# Drawn blocks

The iFDD front end is drawn: the capacitor quad, the current source and the switch core. Each block is painted by one Magic Tcl script in layout/, with the painting helpers of layout/draw.tcl, and `make layout` writes its GDS to build/layout. Each has its own configuration of kind analog, which runs the kit's KLayout DRC, netgen LVS against the xschem netlist, a capacitance-only extraction and the block's row on the extracted netlist. The pictures below are made by `make layout-pictures` (layout/picture.py).

| Block | Script | Size (um) | Configuration | Row |
|---|---|---|---|---|
| cap_quad | layout/cap_quad.tcl | 89.4 x 85.4 | signoff/cap_quad.toml | quad_match |
| tvc_source | layout/tvc_source.tcl | 28.0 x 25.6 | signoff/tvc_source.toml | tvc_headroom |
| ifdd_core | layout/ifdd_core.tcl | 48.1 x 12.7 | signoff/ifdd_core.toml | core_offset |

## cap_quad

![cap_quad](cap_quad.png)

Sixteen 15.76 um cap_cmim units sit on a 20.6 um pitch. C1 and C2 take one diagonal of the inner 2 x 2, C3 and C4 the other, and the outer twelve are dummies with both plates on vss. One Metal5 plate is the bottom plate of every unit. A TopMetal1 mesh on vss runs between all units, so no top plate sees another, and its outer ring drops to the Metal5 plate through TopVia1. Each active plate leaves by a TopMetal2 route from its centre over the dummy beside it, and the four routes are mirror images.

| Port | Layer | Place |
|---|---|---|
| c1, c4 | TopMetal2 | left edge |
| c2, c3 | TopMetal2 | right edge |
| vss | TopMetal1 | left mesh line |

tb/tb_cap_quad.spice charges C1 to C4 in turn from one tvc_source fed by bias_core, each for 1 us through ideal switches with 1 ps edges, while the other three are held at 0 V. meas/quad_match.tcl turns the four plate voltages into the worse of |C1 - C2| / C1 and |C3 - C4| / C3, and fails a plate that comes within 0.35 V of the supply.

## tvc_source

![tvc_source](tvc_source.png)

Seven columns on a 4 um pitch each hold a mirror device (w/8) above its cascode (8/1). The columns run dummy, output, reference, output, reference, output, dummy, so the three output units and the two reference units share one centroid, and the dummies are as wide as the output units beside them. Every gate pad lies on one of two metal1 lines tied to ib. The output and reference mid nodes join on metal3 between the rows, and the ib and itvc buses run below the cascodes, itvc 1.1 um below ib.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | top rail over the n-well tap |
| ib | metal3 | lower bus |
| itvc | metal3 | lowest bus |
| vss | metal1 | substrate tap at the bottom |

## ifdd_core

![ifdd_core](ifdd_core.png)

The switches stand in one row of two equal periods, the C1 and C3 switches and then their C2 and C4 twins in the same order. A period opens with an NMOS and closes with a PMOS, a dummy and the dump PMOS in the first, the dump NMOS and a dummy in the second, so every switch has the same neighbours as its twin. Gates reach metal3 tracks above the row, sources and drains reach tracks below it, and a twin pair shares one track. C3 and C4 leave upwards on metal4 to a metal5 track, C1 and C2 go down on metal2, and itvc goes down on metal4 to a metal5 track at the bottom. The share and steering switches keep their contacts 0.6 um off the gate. Every port is labelled on its track, vss on the substrate tap.

## Results

Extracted netlists, one `signoff run` of each configuration:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| quad_match (%) | at most 0.1 | 0.000079 | 0.000104 | 0.000074 |
| tvc_headroom (V) | at least 0 | 0.469 | 0.443 | 0.431 |

DRC and LVS pass for all three blocks. The extraction gives 118.7 fF of wiring in cap_quad, 36.3 fF in tvc_source and 47.7 fF in ifdd_core. quad_match runs without mismatch, as its row asks. With the kit's cap_cmim mismatch (8 fixed-seed samples at tt) it read 0.039% to 0.135%, the spread that the kit gives a 248 um2 unit.

## Special cases

- Magic gives the whole junction of a net to the first device that it meets with source and drain on that net. This is why ifdd_core repeats its half rather than mirroring it.
- Magic's full rules report MIM.e where a dummy's strap crosses the MIM border. The kit's KLayout deck, which signs off, does not.
- The blocks are not yet placed together. The wiring between ifdd_core and cap_quad will add coupling between C1 and C3 that the core row cannot see, at about 0.2% of a period for each fF.
