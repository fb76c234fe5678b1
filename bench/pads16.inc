* Pads of grovix16: those of grovix, and the eight of its right column

.include bench/pads.inc

Rsrc8 src8 in8 1k
Rsrc9 src9 in9 1k
Rsrc10 src10 in10 1k
Rsrc11 src11 in11 1k
Rsrc12 src12 in12 1k
Rsrc13 src13 in13 1k
Rsrc14 src14 in14 1k
Rsrc15 src15 in15 1k
Cpad8 in8 0 1p
Cpad9 in9 0 1p
Cpad10 in10 0 1p
Cpad11 in11 0 1p
Cpad12 in12 0 1p
Cpad13 in13 0 1p
Cpad14 in14 0 1p
Cpad15 in15 0 1p
