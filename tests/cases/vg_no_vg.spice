* no virtual-ground net
.subckt other h1 h2 VSS
C1 h1 h2 1.0f
C2 h1 VSS 2.0f
.ends
