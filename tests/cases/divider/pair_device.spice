* stand-in for the input pair's device: no gate current, 1 MOhm from source to drain
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
rchannel s d 1meg
.ends
