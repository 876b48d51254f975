# Weak cell's state judged by one node

The margin screen's first run at tt stopped in the bitcell read-current simulation at the normal-mode threshold (28 MOhm): "the cell lost its state or drew 0.239 uA". The cell had kept its state. With the shared pull-down source 28 MOhm above VSS, the node holding 0 rests at 0.82 V and the node holding 1 at 1.24 V, and the check asked for the low node below VDD/2. The same rule counted weak cells in the macro as flipped (2 at tt, 4 at ff_hot) when they were not.

Fix: both checks compare the two nodes of the cell with each other, and the macro run samples qb of every weak cell as well as q.
