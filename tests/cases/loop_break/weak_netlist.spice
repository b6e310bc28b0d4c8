* Two-stage loop whose gain never reaches one
.subckt stage1 in out
rin in 0 100k
cin in 0 0.2p
g1 out 0 in 0 100u
r1 out 0 1meg
c1 out 0 10p
.ends stage1

.subckt stage2 in out
g2 0 out in 0 100n
.ends stage2

.subckt loop
xfirst fb mid stage1
xsecond mid fb stage2
r2 fb 0 100k
c2 fb 0 0.1p
.ends loop
