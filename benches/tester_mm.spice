* tester_mm: the kit's MOS mismatch scaled by mm_scale, for the tester's enlarged-mismatch set
* (Lipsa). mm_scale = 1 gives the kit's own one-sigma values (sg13g2_moshv_mismatch.lib, the
* mos_*_mismatch sections that signoff loads for a sample), which lipsa.tester checks against the
* kit's file before it runs; `signoff sim ... --at mm_scale=K` gives K times every sg13_hv
* sigma (threshold, mobility, width, length), the same normal draws scaled. Both tester decks
* include it, so a sample is the same chip in each at any mm_scale. Without mismatch (the nominal
* run) the sigmas are not used.
.param mm_scale=1
.param sg13g2_hv_nmos_delvto_mm = {0.007*mm_scale}
.param sg13g2_hv_nmos_factuo_mm = {0.005*mm_scale}
.param sg13g2_hv_nmos_dw_mm = {3e-9*mm_scale}
.param sg13g2_hv_nmos_dl_mm = {3e-9*mm_scale}
.param sg13g2_hv_pmos_delvto_mm = {0.0045*mm_scale}
.param sg13g2_hv_pmos_factuo_mm = {0.004*mm_scale}
.param sg13g2_hv_pmos_dw_mm = {3e-9*mm_scale}
.param sg13g2_hv_pmos_dl_mm = {3e-9*mm_scale}
