ideal loop for the loop-gain measurement: a transconductor into R parallel C, fed back from the load side
* gm * R = 0.5 and the pole is at 1 / (2 pi R C) = 1.5915 MHz

.param gm=0.5m r=1k c=100p
gforward 0 drive load 0 {gm}
rload drive 0 {r}
cload drive 0 {c}
rsense load 0 1g

vprobe drive load dc 0 ac 0
iprobe 0 drive dc 0 ac 0
