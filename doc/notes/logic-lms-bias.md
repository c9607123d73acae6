# Logic: gain trim at small and near-integer fractions

With the 24 kOhm filter and the detector gains of the present fits (0.0231, 0.0215 and 0.0313 fC/ps at tt, ss_cold and ff_hot), the gain trim of main (c8ff626) missed two rows on the model bench. At tt, K calibrated from 714 stayed high at small F, and the fractional spur reached -28.86 dBc against the limit of -35 dBc. At ss_cold, the cold start on 12 + 4095/4096 ended in TRACK with LOL, because K ran away from the DTC's own value.

| Case (main, model) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| K at 13 + 1/4096 | 716.51 | 555.11 | 857.59 |
| worst fractional spur (dBc) | -28.86 (13 + 1/4096) | -41.06 (13 + 1/4096) | -36.99 (13 + 63/64) |
| cold starts locked | 6 of 6 | 5 of 6 (12 + 4095/4096 in TRACK band 6, K 838.26, LOL) | 6 of 6 |

Runs build/lms/cases-main-tt, cases-main-ss_cold and cases-main-ff_hot (model/cases.py with the RTL of main and the fitted sets of build/lms/model-tt, model-ss_cold and model-ff_hot). The true K is about 690.5 at tt, 560.4 at ss_cold and 855.8 at ff_hot.

## Cause

We traced K, the replica's x and the model's sampled error on every cycle at tt on 13 + 1/4096, with the RTL of main (runs in build/lms/analysis, model). Once locked, a least-squares fit gives the sampled error as 30.1 ps per code of rounding error of the DTC code, plus 55.8 ps per VCO period of x, plus 12.6 ps, with 1.8 ps rms left over. Three facts follow from it.

- The replica matches the loop. The 55.8 ps per period is the gain error of K = 716.6 (3.8%) times the period, and the remainder is small. Fitted to the linear model of each corner at 650 MHz, the replica's proportional and integral gains would be 0.175 and 0.0044 at tt, against 0.168 and 0.0039 in the RTL. The loop constants are not the cause.
- The code is requantized with first-order error feedback, so every sample carries a rounding error of up to one code (29 ps at tt). At small F this error follows a fixed pattern that repeats with the residue, and it is larger than the gain error's share of the sample except in the first cycles after a wrap.
- The loop rests where a cycle delivers no charge (12.6 ps late), while the comparator flips near -12 ps. The gap of about 25 ps is larger than most rounding errors, so the comparator reads late in 98.9% of the samples whatever K is.

A wrap with a K that is too large makes the edge late in the first lobe of x, which is negative at small F, and the sign-LMS steps K down there. The second lobe is positive, and its samples read late because of the offset, so they step K up. The replica's step response sums to zero, so the two cancel and K stays wherever it was when the comparator stopped reading early. Only a K that is too small gives early readings in the first lobe, so the trim pulls K up toward the true value but never down. In the traced run K rose to 723.2 in the first 5000 cycles after the sampler came on, before the loop had settled. Gear 0 then left it at 720.1, gear 1 moved it to 717.0 over 64 wraps and gear 2 to 716.6. Near F = 1 the first lobe is positive and the same offset lets K sit low instead, as at ff_hot on 13 + 63/64 (K 849.32, -36.99 dBc).

The ff_hot figures fit this picture. Its gap is the widest, but K starts 17% low there and is pulled up from below, where the trim works.

The near-integer failure at ss_cold has a different cause, found when attempt 2 was designed and not traced again here. With K 27% high each wrap moves the DTC edge out of the window, the loop gets no charge there and comes back slowly through the flat end of the sampler curve and the helper. By then x is in its second lobe while the error still has the sign of the step, so those samples push K the wrong way.

## Attempts

| Attempt | Change | tt worst spur | ss_cold 12 + 4095/4096 | ff_hot worst spur | Runs (model) |
| --- | --- | --- | --- | --- | --- |
| 1 | `hit` gate removed, every sample with the sampler on counts | not run | K 868, not locked | not run | earlier run, folder not kept |
| 2 | lobe-based selection (below) | -46.02 dBc, K 688.8 to 692.1 | locked, K 563.15 | -45.15 dBc | build/lms/model-tt, cases-a2-ss_cold, model-ff_hot |

Attempt 2 (commit 795ed5b on this branch, the same design as lms-attempt2) keeps the gain trim's update and replica and changes only which samples count.

- A lobe starts at a residue wrap and lasts while x keeps the sign it took at the wrap.
- Gear 0 counts only samples inside lobes, with mu = 2, because a lobe holds about half of the sum of |x|.
- Gears 1 and 2 also count hits outside lobes, but none after a miss until the next wrap.
- A miss counts with the sign of the first miss of its run, which is the only one that the comparator reads on the side of the error.

It clears both rows at every corner. At ss_cold every cold start locks and the worst spur is -41.06 dBc (13 + 1/4096, K 555.12). At ff_hot every cold start locks, with K 865.89 on 12 + 4095/4096. At tt gear 0 now steps K down on every late reading in the first lobe, so it takes K below the true value (671.6 after gear 0 on 13 + 1/4096), and gears 1 and 2 bring it back up from the side where the trim has a restoring force (689.1 after gear 1, 689.3 at lock).

We made no third attempt. Attempt 2 meets every row, and the changes we considered (replica constants fitted to tt, or a sign corrected by the known rounding error of the code) do not remove the offset, which is the cause at tt.

## Limits

The result rests on the comparator reading late at the loop's resting point, which holds at all three corners (its zero lies 7 to 42 ps before the charge zero, see the note on the detector zero). A comparator that read early would turn the same selection against itself at small F. Near the true K the trim in gears 1 and 2 has little force at small F, so K after lock is set mostly by the side from which it arrives. Random mismatch of the comparator was not simulated.
