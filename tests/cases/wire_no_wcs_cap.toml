# Wire figures from before the wcs capacitances
ohm_per_um = 0.44
ohm_per_um_wcs = 0.515
ground_ff_per_um = 0.0320506
shield_ff_per_um = 0.117766
partner_ff_per_um = 0.117766
