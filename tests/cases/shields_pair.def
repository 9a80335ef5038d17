# Shielded pair case
# Hand-written after the flow's 6_final.def of jl_lanes. Two jl_rep_low_1
# repeaters in one row each drive a Metal5 pair with a VSS shield on both sides.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shields_pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 450000 11340 ) ;
COMPONENTS 2 ;
    - r1 jl_rep_low_1 + FIXED ( 20160 3780 ) N ;
    - r2 jl_rep_low_1 + FIXED ( 226080 3780 ) N ;
END COMPONENTS
PINS 4 ;
    - in_n + NET in_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 5280 ) N ;
    - in_p + NET in_p + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 6240 ) N ;
    - out_n + NET out_n + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -360 -100 ) ( 360 100 )
        + FIXED ( 449640 5465 ) N ;
    - out_p + NET out_p + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal5 ( -360 -100 ) ( 360 100 )
        + FIXED ( 449640 5875 ) N ;
END PINS
SPECIALNETS 5 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 0 ( 446095 5055 ) Via4_XX
      NEW Metal4 0 ( 446095 6285 ) Via4_XX
      NEW Metal4 210 ( 446095 3635 ) ( 446095 6430 )
      NEW Metal3 0 ( 446095 3780 ) Via3_XX
      NEW Metal3 210 ( 445735 3780 ) ( 446455 3780 )
      NEW Metal2 0 ( 446095 3780 ) Via2_XX
      NEW Metal2 210 ( 445735 3780 ) ( 446455 3780 )
      NEW Metal1 0 ( 446095 3780 ) Via1_XX
      NEW Metal4 0 ( 406760 5055 ) Via4_XX
      NEW Metal4 0 ( 406760 6285 ) Via4_XX
      NEW Metal4 210 ( 406760 3635 ) ( 406760 6430 )
      NEW Metal3 0 ( 406760 3780 ) Via3_XX
      NEW Metal3 210 ( 406400 3780 ) ( 407120 3780 )
      NEW Metal2 0 ( 406760 3780 ) Via2_XX
      NEW Metal2 210 ( 406400 3780 ) ( 407120 3780 )
      NEW Metal1 0 ( 406760 3780 ) Via1_XX
      NEW Metal4 0 ( 367430 5055 ) Via4_XX
      NEW Metal4 0 ( 367430 6285 ) Via4_XX
      NEW Metal4 210 ( 367430 3635 ) ( 367430 6430 )
      NEW Metal3 0 ( 367430 3780 ) Via3_XX
      NEW Metal3 210 ( 367070 3780 ) ( 367790 3780 )
      NEW Metal2 0 ( 367430 3780 ) Via2_XX
      NEW Metal2 210 ( 367070 3780 ) ( 367790 3780 )
      NEW Metal1 0 ( 367430 3780 ) Via1_XX
      NEW Metal4 0 ( 328100 5055 ) Via4_XX
      NEW Metal4 0 ( 328100 6285 ) Via4_XX
      NEW Metal4 210 ( 328100 3635 ) ( 328100 6430 )
      NEW Metal3 0 ( 328100 3780 ) Via3_XX
      NEW Metal3 210 ( 327740 3780 ) ( 328460 3780 )
      NEW Metal2 0 ( 328100 3780 ) Via2_XX
      NEW Metal2 210 ( 327740 3780 ) ( 328460 3780 )
      NEW Metal1 0 ( 328100 3780 ) Via1_XX
      NEW Metal5 200 ( 327955 5055 ) ( 446240 5055 )
      NEW Metal5 200 ( 327955 6285 ) ( 446240 6285 )
      + ROUTED Metal4 0 ( 330460 5055 ) Via4_XX
      NEW Metal4 0 ( 330460 6285 ) Via4_XX
      NEW Metal4 210 ( 330460 3635 ) ( 330460 6430 )
      NEW Metal3 0 ( 330460 3780 ) Via3_XX
      NEW Metal3 210 ( 330100 3780 ) ( 330820 3780 )
      NEW Metal2 0 ( 330460 3780 ) Via2_XX
      NEW Metal2 210 ( 330100 3780 ) ( 330820 3780 )
      NEW Metal1 0 ( 330460 3780 ) Via1_XX
      NEW Metal4 0 ( 295830 5055 ) Via4_XX
      NEW Metal4 0 ( 295830 6285 ) Via4_XX
      NEW Metal4 210 ( 295830 3635 ) ( 295830 6430 )
      NEW Metal3 0 ( 295830 3780 ) Via3_XX
      NEW Metal3 210 ( 295470 3780 ) ( 296190 3780 )
      NEW Metal2 0 ( 295830 3780 ) Via2_XX
      NEW Metal2 210 ( 295470 3780 ) ( 296190 3780 )
      NEW Metal1 0 ( 295830 3780 ) Via1_XX
      NEW Metal4 0 ( 261180 5055 ) Via4_XX
      NEW Metal4 0 ( 261180 6285 ) Via4_XX
      NEW Metal4 210 ( 261180 3635 ) ( 261180 6430 )
      NEW Metal3 0 ( 261180 3780 ) Via3_XX
      NEW Metal3 210 ( 260820 3780 ) ( 261540 3780 )
      NEW Metal2 0 ( 261180 3780 ) Via2_XX
      NEW Metal2 210 ( 260820 3780 ) ( 261540 3780 )
      NEW Metal1 0 ( 261180 3780 ) Via1_XX
      NEW Metal4 0 ( 226530 5055 ) Via4_XX
      NEW Metal4 0 ( 226530 6285 ) Via4_XX
      NEW Metal4 210 ( 226530 3635 ) ( 226530 6430 )
      NEW Metal3 0 ( 226530 3780 ) Via3_XX
      NEW Metal3 210 ( 226170 3780 ) ( 226890 3780 )
      NEW Metal2 0 ( 226530 3780 ) Via2_XX
      NEW Metal2 210 ( 226170 3780 ) ( 226890 3780 )
      NEW Metal1 0 ( 226530 3780 ) Via1_XX
      NEW Metal4 0 ( 191880 5055 ) Via4_XX
      NEW Metal4 0 ( 191880 6285 ) Via4_XX
      NEW Metal4 210 ( 191880 3635 ) ( 191880 6430 )
      NEW Metal3 0 ( 191880 3780 ) Via3_XX
      NEW Metal3 210 ( 191520 3780 ) ( 192240 3780 )
      NEW Metal2 0 ( 191880 3780 ) Via2_XX
      NEW Metal2 210 ( 191520 3780 ) ( 192240 3780 )
      NEW Metal1 0 ( 191880 3780 ) Via1_XX
      NEW Metal4 0 ( 157230 5055 ) Via4_XX
      NEW Metal4 0 ( 157230 6285 ) Via4_XX
      NEW Metal4 210 ( 157230 3635 ) ( 157230 6430 )
      NEW Metal3 0 ( 157230 3780 ) Via3_XX
      NEW Metal3 210 ( 156870 3780 ) ( 157590 3780 )
      NEW Metal2 0 ( 157230 3780 ) Via2_XX
      NEW Metal2 210 ( 156870 3780 ) ( 157590 3780 )
      NEW Metal1 0 ( 157230 3780 ) Via1_XX
      NEW Metal4 0 ( 122580 5055 ) Via4_XX
      NEW Metal4 0 ( 122580 6285 ) Via4_XX
      NEW Metal4 210 ( 122580 3635 ) ( 122580 6430 )
      NEW Metal3 0 ( 122580 3780 ) Via3_XX
      NEW Metal3 210 ( 122220 3780 ) ( 122940 3780 )
      NEW Metal2 0 ( 122580 3780 ) Via2_XX
      NEW Metal2 210 ( 122220 3780 ) ( 122940 3780 )
      NEW Metal1 0 ( 122580 3780 ) Via1_XX
      NEW Metal5 200 ( 122435 5055 ) ( 330605 5055 )
      NEW Metal5 200 ( 122435 6285 ) ( 330605 6285 )
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 3660 3780 ) ( 446340 3780 ) ;
    - mid_n + USE SIGNAL
      + ROUTED Metal5 200 ( 123935 5465 ) ( 329185 5465 )
      NEW Metal4 0 ( 329040 5465 ) Via4_XX
      NEW Metal4 210 ( 329040 4470 ) ( 329040 5610 )
      NEW Metal3 0 ( 329040 4615 ) Via3_XY
      NEW Metal3 210 ( 328680 4615 ) ( 329400 4615 )
      NEW Metal2 0 ( 329040 4615 ) Via2_YX
      NEW Metal4 0 ( 124080 5465 ) Via4_XX
      NEW Metal4 210 ( 124080 5320 ) ( 124080 6910 )
      NEW Metal3 0 ( 124080 6765 ) Via3_XY
      NEW Metal3 210 ( 123720 6765 ) ( 124440 6765 )
      NEW Metal2 0 ( 124080 6765 ) Via2_YX ;
    - mid_p + USE SIGNAL
      + ROUTED Metal5 200 ( 123455 5875 ) ( 328705 5875 )
      NEW Metal4 0 ( 328560 5875 ) Via4_XX
      NEW Metal4 210 ( 328560 5620 ) ( 328560 6340 )
      NEW Metal3 0 ( 328560 6085 ) Via3_XY
      NEW Metal3 210 ( 328200 6085 ) ( 328920 6085 )
      NEW Metal2 0 ( 328560 6085 ) Via2_YX
      NEW Metal4 0 ( 123600 5875 ) Via4_XX
      NEW Metal4 210 ( 123600 5730 ) ( 123600 6490 )
      NEW Metal3 0 ( 123600 6345 ) Via3_XY
      NEW Metal3 210 ( 123240 6345 ) ( 123960 6345 )
      NEW Metal2 0 ( 123600 6345 ) Via2_YX ;
    - out_n ( PIN out_n ) + USE SIGNAL
      + ROUTED Metal5 200 ( 329855 5465 ) ( 450000 5465 )
      NEW Metal4 0 ( 330000 5465 ) Via4_XX
      NEW Metal4 210 ( 330000 5320 ) ( 330000 6910 )
      NEW Metal3 0 ( 330000 6765 ) Via3_XY
      NEW Metal3 210 ( 329640 6765 ) ( 330360 6765 )
      NEW Metal2 0 ( 330000 6765 ) Via2_YX ;
    - out_p ( PIN out_p ) + USE SIGNAL
      + ROUTED Metal5 200 ( 329375 5875 ) ( 450000 5875 )
      NEW Metal4 0 ( 329520 5875 ) Via4_XX
      NEW Metal4 210 ( 329520 5730 ) ( 329520 6490 )
      NEW Metal3 0 ( 329520 6345 ) Via3_XY
      NEW Metal3 210 ( 329160 6345 ) ( 329880 6345 )
      NEW Metal2 0 ( 329520 6345 ) Via2_YX ;
END SPECIALNETS
NETS 6 ;
    - in_n ( PIN in_n ) ( r1 A_N ) + USE SIGNAL ;
    - in_p ( PIN in_p ) ( r1 A ) + USE SIGNAL ;
    - mid_n ( r2 A_N ) ( r1 Z_N ) + USE SIGNAL ;
    - mid_p ( r2 A ) ( r1 Z ) + USE SIGNAL ;
    - out_n ( PIN out_n ) ( r2 Z_N ) + USE SIGNAL ;
    - out_p ( PIN out_p ) ( r2 Z ) + USE SIGNAL ;
END NETS
END DESIGN
