* ----------------------------------------------------------------------------
* dangling_feedback.spice: inverter whose output gates a dead-end device
* ----------------------------------------------------------------------------
* Written for the node search test. D reaches a through a pass device that is
* on with GATE high, a drives b, and b drives Q. b also gates Xd0, whose far
* side x leads nowhere: x reaches a rail only through a, the net that Xd0
* would drive, so Xd0 drives nothing and a and b form no loop.
.subckt dangling_feedback D GATE VGND VNB VPB VPWR Q
* input pass device, on with GATE high
Xi0 a GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* forward inverter
Xf0 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf1 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
Xo0 Q b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 Q b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* dead-end device gated by b
Xd0 a b x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dangling_feedback
