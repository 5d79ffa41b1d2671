* ----------------------------------------------------------------------------
* latch_follower.spice: latch with a follower behind an on pass gate
* ----------------------------------------------------------------------------
* Written for the node search test. The latch m/mb is transparent with GATE
* high and holds with GATE low. Its output mb reaches f through a pass gate
* that is on while the latch holds, and f drives fq and Q; neither f nor fq
* has a conducting path back into the latch, so neither is a storage node.
.subckt latch_follower D GATE VGND VNB VPB VPWR Q
* gate inverter
Xg0 gb GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg1 gb GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input pass gate, on with GATE high
Xi0 m GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1 m gb D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward inverter
Xf0 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* feedback clocked inverter, on with GATE low
Xb0 nb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb1 m gb nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb2 pb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 m GATE pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* follower pass gate, on with GATE low
Xp0 f gb mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 f GATE mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* follower inverters to the output
Xo0 fq f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 fq f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xo2 Q fq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo3 Q fq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends latch_follower
