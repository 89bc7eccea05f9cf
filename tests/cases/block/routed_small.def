VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN alu8_sel ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10000 ) ;
ROW ROW_0 calm12t 1000 1000 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 calm12t 1000 5080 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - TAP_TAPCELL_ROW_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15720 1000 ) N ;
    - TAP_TAPCELL_ROW_1_1 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15720 5080 ) FS ;
    - u0 calm_sc12t__inv_1 + PLACED ( 2000 1000 ) N ;
END COMPONENTS
PINS 3 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -12000 -800 ) ( 12000 800 )
        + FIXED ( 15000 3000 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -12000 -800 ) ( 12000 800 )
        + FIXED ( 15000 7000 ) N ;
    - R[0] + NET R[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 29600 2000 ) N ;
END PINS
END DESIGN
