* grovix_ota: PMOS-input folded cascode with a wide-swing NMOS sink
.subckt grovix_ota inp inn out trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbt vbp vcp vcn en enb vdd vss

* tail
* 100 uA, ten times the vbt diode; vdsat 0.23 V to 0.30 V keeps the top of the input range
XMtail tail vbt vdd vdd sg13_hv_pmos w=100u l=2u ng=10

* input quad, well on the tail node
* W/L 200 a side for gm near 600 uS at 50 uA; four devices for the common-centroid layout
XMinpa foldl inp tail tail sg13_hv_pmos w=100u l=1u ng=4
XMinpb foldl inp tail tail sg13_hv_pmos w=100u l=1u ng=4
XMinna foldr inn tail tail sg13_hv_pmos w=100u l=1u ng=4
XMinnb foldr inn tail tail sg13_hv_pmos w=100u l=1u ng=4

* bottom NMOS, gates on the mirror node
* 100 uA at vdsat 0.15 V to 0.19 V; 900 um2 for offset, L 3 um for output resistance
XMbotl foldl mirror vss vss sg13_hv_nmos w=300u l=3u ng=12
XMbotr foldr mirror vss vss sg13_hv_nmos w=300u l=3u ng=12

* NMOS cascodes on vcn
* 50 uA at vdsat 0.10 V to 0.14 V, since out must reach 0.5 V; L 1 um keeps its gate capacitance off the folding node
XMcasl mirror vcn foldl vss sg13_hv_nmos w=200u l=1u ng=8
XMcasr out vcn foldr vss sg13_hv_nmos w=200u l=1u ng=8

* PMOS sources
* 50 uA at a large overdrive for low gm and offset, five times the vbp diode
XMsrcl srcl vbp vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMsrcr srcr vbp vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* PMOS cascodes, well on vdd
* W/L 100 keeps vdsat at 0.15 V to 0.20 V
XMpcl mirror vcp srcl vdd sg13_hv_pmos w=100u l=1u ng=4
XMpcr out vcp srcr vdd sg13_hv_pmos w=100u l=1u ng=4

* power-down switches
* small, rail-driven: L at the kit's 3.3 V rating or longer
* tail pulled down, not up, since a pull-up would feed the input pair into the held folding nodes
XMofftail tail enb vss vss sg13_hv_nmos w=2u l=0.6u
* folding and mirror nodes to vss
XMofffoldl foldl enb vss vss sg13_hv_nmos w=2u l=0.6u
XMofffoldr foldr enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffmirror mirror enb vss vss sg13_hv_nmos w=2u l=0.6u
* PMOS source nodes to vdd, which the rising vbp and vcp lines would kick 0.3 V to 0.5 V above it
XMoffsrcl srcl en vdd vdd sg13_hv_pmos w=2u l=0.5u
XMoffsrcr srcr en vdd vdd sg13_hv_pmos w=2u l=0.5u

* offset trim on the folding nodes
Xtrim foldl foldr trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbt vbp enb vdd vss grovix_trim
.ends grovix_ota
