* Two poles, 60 dB at DC: a 1 mS stage into 1 Mohm and 5.3 pF (30 kHz), then 1 kohm into 1.59 pF (100 MHz)
.subckt ota IN OUT
g1 0 MID IN 0 1m
r1 MID 0 1meg
c1 MID 0 5.3p
e1 BUF 0 MID 0 1
r2 BUF OUT 1k
c2 OUT 0 1.59p
.ends
