# Wire figures at the minimum spacing only
ohm_per_um = 0.44
ohm_per_um_wcs = 0.515
ground_ff_per_um = 0.0320506
ground_ff_per_um_wcs = 0.0364269
shield_ff_per_um = 0.117766
shield_ff_per_um_wcs = 0.130029
partner_ff_per_um = 0.117766
partner_ff_per_um_wcs = 0.130029
