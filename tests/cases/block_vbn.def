# A small routed block, written for the tests of jibeline.blockcheck: two
# jl_rep_full_1 (one flipped) and one kit fill cell, with VBN as special
# wiring on one Metal3 strip per row and one Metal4 strap.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 20000 ) ;
COMPONENTS 3 ;
    - r0 jl_rep_full_1 + FIXED ( 10000 5000 ) N ;
    - r1 jl_rep_full_1 + FIXED ( 30000 8780 ) FS ;
    - f0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 20560 5000 ) N ;
END COMPONENTS
PINS 2 ;
    - VBN + NET VBN + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -300 -100 ) ( 300 100 )
        + FIXED ( 25000 19900 ) N ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + PLACED ( 100 6000 ) N ;
END PINS
SPECIALNETS 1 ;
    - VBN ( PIN VBN ) ( * VBN ) + USE POWER
      + ROUTED Metal4 600 + SHAPE STRIPE ( 25000 0 ) ( 25000 20000 )
      NEW Metal3 200 + SHAPE STRIPE ( 5000 6890 ) ( 50000 6890 )
      NEW Metal3 200 + SHAPE STRIPE ( 5000 10670 ) ( 50000 10670 )
      NEW Metal3 0 + SHAPE STRIPE ( 25000 6890 ) via3_4_600_200_1_1_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 25000 10670 ) via3_4_600_200_1_1_410_410 ;
END SPECIALNETS
NETS 1 ;
    - a ( PIN a ) ( r0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 100 6000 ) ( 15040 * )
      NEW Metal2 ( 15040 6000 ) Via2_YX ;
END NETS
END DESIGN
