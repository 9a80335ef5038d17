# Wire figures at the minimum and the wide spacing
ohm_per_um = 0.44
ohm_per_um_wcs = 0.515
ground_ff_per_um = 0.0320506
ground_ff_per_um_wcs = 0.0364269
shield_ff_per_um = 0.117766
shield_ff_per_um_wcs = 0.130029
partner_ff_per_um = 0.117766
partner_ff_per_um_wcs = 0.130029

[wide]
space_um = 0.42
ohm_per_um = 0.44
ohm_per_um_wcs = 0.515
ground_ff_per_um = 0.0238158
ground_ff_per_um_wcs = 0.0270677
shield_ff_per_um = 0.0720469
shield_ff_per_um_wcs = 0.079549
partner_ff_per_um = 0.0720469
partner_ff_per_um_wcs = 0.079549
