# Band search: which of the last two bands is kept

The band search first kept whichever of its last two counted bands lay nearer the target at vmid. The model bench at ss_cold (fitted parameter set of that corner, model) then failed three of its six cold starts, and the 700 MHz bandwidth row read 0.21 MHz with 4.96 dB of peaking in the linear model.

The cause is the ring's fine tuning. Below about 0.7 V the vctrl footer is under its threshold, so at ss_cold the ring gains only 0.4% from 0.45 to 0.7 V and about 9.5% above vmid. On 13.9375 the nearer band (band 3, 709 MHz at vmid) needed the ring pulled down by 1.3%, which put vctrl at 0.64 V with an oscillator gain of 10.5 MHz/V against 145 MHz/V at tt. On 13 + 63/64 the same band could not reach the channel at all, so vctrl ran to the low flag, lock was lost and the search picked band 3 again.

The search now keeps the faster of its last two bands that is not too fast, and the slower one where both are too fast. vctrl then settles at or above vmid, where the gain is highest, and the largest step up is one band (2% to 4%), well inside the 9.5% above vmid. The linear model's band choice and the sequencer and logic benches follow the same rule.

The BIAS step also grew from 1000 to 1600 cycles (32 us), because the fit's start run put vreg within 1 mV of its final value only 23.6 us after enable at ss_cold (19.7 us at tt).
