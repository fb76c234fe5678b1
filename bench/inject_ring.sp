Grovix inject_ring: the injection bench with the kit's pad-ring diodes at pad 1
.include bench/channel.inc

* primary ESD of the pad ring, from the kit's ESD library
Xesdp vdd in1 0 diodevdd_2kv
Xesdn vdd in1 0 diodevss_2kv

.include bench/inject.inc
.end
