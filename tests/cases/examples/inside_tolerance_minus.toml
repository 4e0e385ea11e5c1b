# ==============================================================================
#  inside_tolerance_minus.toml   Telescopic gm recomputed 4.9% below the printed one
# ==============================================================================
# Recomputed telescopic gm is 1.2566371e-3 S.

tolerance_pct = 5

[telescopic]
gbw_hz        = 10e6
cload_f       = 20e-12
gm_id         = 10
gm_s          = 1.3213849e-3
id_a          = 120e-6
fom_mhz_pf_ma = 833

[folded_cascode]
current_ratio = 2

[two_stage_miller]
gbw_hz               = 50e6
cload_f              = 20e-12
pole_ratio           = 3
gm6_min_s            = 18.8e-3
fom_stated_mhz_pf_ma = 330

[symmetrical]
gbw_hz        = 50e6
cload_f       = 20e-12
current_ratio = 5
gm_s          = 1.2e-3
