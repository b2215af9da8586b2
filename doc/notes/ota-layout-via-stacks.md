# OTA layout via stacks against metal rules

## 1 Failure

The first DRC-clean attempt of `layout/cicro_ota.tcl` had one failure left in each deck. The
stack from Rc's top head up to the metal4 bus of the MIM bottom plates left a metal3 landing
of 0.38 by 0.33 um, under the 0.24 um2 minimum area (met3.6 in Magic, m3.6 in KLayout). A
0.6 um square landing on every intermediate layer then cured it, but the metal1 squares of the
guard-ring ties came within 0.09 um of the outermost drain columns of M7 and of the mirror
(met1.2, 0.14 um), because those ties sit on the ring 0.57 um from the column centre
(`signoff run signoff/cicro_ota.toml --only drc,lvs,pex`).

## 2 Fix

Only metal3 gets the square landing. Metal1 and metal2 keep the kit's own contact
enclosures (`sky130::mcon_draw`, `sky130::via1_draw`), which are larger than their minimum
areas. The next run had no DRC error in either deck.
