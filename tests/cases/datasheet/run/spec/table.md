| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unity-gain frequency of the loop gain, 3 pF load | at least 20 | 23 | MHz | ss_3v0_125c | 23 | 30.2 | met |
| phase margin of the loop gain at the unity-gain frequency | at least 60 | 72.2 | deg | tt_3v3_27c | 72.2 | 73.9 | met |
| rising edge of a 1.4 V to 2.4 V step in unity gain, 20 % to 80 % | at least 20 | 26.1 | V/us | ss_3v0_125c | 26.1 | 26.5 | met |
| falling edge of a 2.4 V to 1.4 V step in unity gain, 80 % to 20 % | at least 20 | 22.4 | V/us | ss_3v0_125c | 22.4 | 22.6 | met |
| total supply current with the 10 uA bias reference, input at VDD/2 | at most 350 | 241 | uA | ss_3v0_125c | 240.5 | 241 | met |
| input offset in unity gain at VDD/2, 30 mismatch samples with fixed seeds | at most 3 | 1.97 | mV | tt_3v3_27c, sigma of 30 samples | 1.97 | 1.97 | met |
| least \|VDS\| - \|VDSAT\| of every device but the dummies | at least 50 | 77.8 | mV | tt_3v3_27c | 77.8 | 88.4 | met |
| highest output within 1 % of the mid-supply slope | at least 2.8 | 2.482 | V | ss_3v0_125c | 2.482 | 2.871 | missed (stretch) |
