# cabix

Layout primitives for SKY130 drawn with klayout.db on our own device rows, each with a SPICE subcircuit, an xschem symbol and an xschem schematic beside it. The primitives feed a receiver chain and a capless LDO that share one tile.

## Fresh machine

```
make                # Python environment in .venv, the gallery into build/gallery and the receiver into build/blocks
make rx_tile        # the receiver's layouts and xschem netlists alone, into build/blocks
make lut            # gm/ID tables of the specification's sweep and of the sizers' examples, into build/lut
make check          # cabix check on the gallery's ringed pairs, mirrors and resistor arrays, and on rcv1, rcv2 and receiver
make drc            # DRC part of signoff run signoff/rx_tile.toml
make lvs            # LVS part, against the xschem netlists
make pex            # extraction part
make mc SAMPLES=200 # rcv_ac with 200 mismatch samples and their statistics, outside CI
make test           # pytest, make check, then signoff run on every configuration in signoff/
```

`make test` is the test command that CI runs.

## Tools

The project needs `signoff`, the sign-off command of this machine, beside ngspice, Magic, Netgen, KLayout and xschem, and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on `signoff/pending`.

| Configuration | What it signs off |
| --- | --- |
| `signoff/primitives.toml` | the primitive gallery: DRC, LVS and extraction of every cell, the extracted 1:4 mirror's ratio, the 6-segment resistor array and the 16-unit MIM array against the kit's own devices at tt, ss_cold and ff_hot, and the faults that `make check` must catch |
| `signoff/rx_tile.toml` | the tile against the locked specification in `signoff/rx_tile.limits.toml`: DRC, LVS and extraction of the cells `receiver`, `rcv1`, `rcv2` and `nand_buffer`, the `rcv_ac` bench on the extracted receiver with rows of our own and the receiver's faults, and the `lut` bench that holds the sizers' predictions against ngspice on the extracted `lut_devices` cell |

`signoff/pending` lists every row, cell and fault of the specification that is not built or not met yet.

## Library

```python
from cabix.primitive import DiffPair, GuardRing, MimArray, Mirror, ResArray

pair = GuardRing(DiffPair("nfet_01v8_lvt", w=2.0, l=0.35, nf=4, pattern="ABBA", dummies=2, taps=False, ring="deep_nwell"), "deep_nwell")
pair.write("build/cells")   # GDS, SPICE subcircuit, xschem symbol and schematic

load = ResArray("res_xhigh_po", w=1.41, length=1.4, segments=6, dummies=True)
cap = MimArray("cap_mim_m3_1", units=16)
```

`cabix check build/cells/*.gds` reads each GDS alone and judges every marked row for centroid symmetry, dummies and the guard ring that its marker names.

## Tables and sizing

```
cabix lut --dev pfet_01v8_lvt --l 0.35,0.5,1.0 --vdd 1.2
cabix size rcv1 --areq 2.5 --voc 0.6
cabix size rcv2 --areq 5 --cl 50f
cabix size pass --dev nfet_03v3_nvt --rreq 646
```

`cabix lut` sweeps one finger of a device at every corner of the specification into `build/lut/DEV/wW/CORNER.npz`. Each `cabix size` reads those tables (and sweeps the ones it misses), prints the chosen point at every corner, and writes `build/size/STAGE/sizes.toml` only when every corner holds. `--check` simulates the sized devices with ngspice beside the prediction. `make lut` makes every table that the sizers and the tests read.

## Receiver

The receiver's four blocks, `rcv1`, `rcv2`, `nand_buffer` and `receiver` (the chain with its bias from IBIAS), are in `blocks/`. Each holds an xschem schematic and symbol, the sizes it is drawn from and a `layout.py` that places our primitives. The xschem netlist is the LVS reference. Ports, sizes and the `rcv_ac` figures at every corner are in `doc/receiver.rst`. The receiver does not meet row 2 yet (the 500 Mb/s eye), which stays on `signoff/pending`.

The design notes are in `doc/`.
