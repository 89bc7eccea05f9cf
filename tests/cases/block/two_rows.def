VERSION 5.8 ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10000 ) ;
ROW ROW_0 calm12t 1000 1000 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 calm12t 1000 5080 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 11120 1000 ) N ;
    - TAP_TAPCELL_ROW_1_1 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 2840 5080 ) FS ;
    - TAP_TAPCELL_ROW_1_2 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 20320 5080 ) FS ;
    - FILLER_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 1000 1000 ) N ;
END COMPONENTS
END DESIGN
