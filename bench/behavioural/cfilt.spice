.subckt cfilt top bot
cunit top bot 0.2p
.ends cfilt
