VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna_1540 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 1700000 ) ;
COMPONENTS 1 ;
  - u1 jl_rep_full_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 1 ;
  - a ( u1 A )
    + ROUTED Metal2 ( 5040 2000 ) ( 5040 1542000 ) ;
END NETS
END DESIGN
