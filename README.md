# cabix

Layout primitives for SKY130 drawn with klayout.db on our own device rows, each with a SPICE subcircuit and an xschem symbol beside it. The primitives feed a receiver chain and a capless LDO that share one tile.

## Fresh machine

```
make        # Python environment in .venv, then every gallery cell into build/gallery
make check  # cabix check on the gallery's ringed pairs and common-centroid mirrors
make test   # pytest, make check, then signoff run on every configuration in signoff/
```

`make test` is the test command that CI runs.

## Tools

The project needs `signoff`, the sign-off command of this machine, beside ngspice, Magic, Netgen, KLayout and xschem, and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on `signoff/pending`.

| Configuration | What it signs off |
| --- | --- |
| `signoff/primitives.toml` | the primitive gallery: DRC, LVS and extraction of every cell, and the extracted 1:4 mirror's ratio at tt, ss_cold and ff_hot |
| `signoff/rx_tile.toml` | the tile against the locked specification in `signoff/rx_tile.limits.toml` |

`signoff/pending` lists every row, cell and fault of the specification that is not built or not met yet.

## Library

```python
from cabix.primitive import DiffPair, GuardRing, Mirror

pair = GuardRing(DiffPair("pfet_01v8_lvt", w=2.0, l=0.35, nf=4, pattern="ABBA", dummies=2, taps=False), "nwell")
pair.write("build/cells")   # pair's GDS, SPICE subcircuit and xschem symbol
```

The design notes are in `doc/`.
