* capacitor value that is no number
.subckt crux_front h1 vgp vgn
C1 h1 vgp 1.2xyz
C2 h1 vgn 0.2f
.ends
