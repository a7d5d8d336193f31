# Model bench: the model's DC gain read 5 dB low with the pair trim

**What failed.** With the pair trim in the model, the model bench read model_dc_gain_db = 82.3 dB at typical
against 87.8 dB on the transistors, where the model's own gm (gm_N + gm_P) times zt_ohm gives 86.6 dB.

**Cause.** The testbench read the gain from the follower's error between VDD/2 - 0.2 V and VDD/2 + 0.2 V. Each
DAC's current at code 32 reaches the folding nodes in its pair's share, and the shares change across the P pair's
hand-over, so the follower's offset now moves with the common mode by a few microvolts over those 0.4 V. The slope
read that movement as loop error.

**Fix.** benches/model_tb.sv reads the gain with the loop open at FB, 1 uV either side of the follower's DC
point at mid-supply, each reading after eight of the model's dominant time constants: 86.6 dB, as gm zt_ohm gives.
