# views

The block's hand-over views beside its layout (the GDS is not committed). `views/ceripple.lef` is the LEF
abstract of the top cell: the spec's pins with their direction and use, the drawn box as its SIZE and one
obstruction over the rest. `make lef` writes it from the signed-off layout (signoff/lef.sh, checked by
ceripple/lef.py); CI writes it afresh, and the inventory view `ceripple/lef` is built only when this
committed copy is byte-identical to the fresh one. After a layout change: `make lef`, then commit it.
