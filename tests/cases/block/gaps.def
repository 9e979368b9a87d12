# gaps.def: placed fixture of the gap and filler test (tests/test_block.py)
# Nine rows of 200 FolioHvSite. Row 0: fixed INV_X4 with gaps of 2 to 7 sites and an
# odd remainder of 131 sites. Row 1: a fixed INV_X4 and one_site_1 one site after it.
# OUTDRV_S_16MA drv fixed at (9.6, 22.68) um, whose halo cuts rows 2 to 5. Row 3: at_halo
# placed where the cut row starts right of the halo. Row 4: one_site_halo one site
# short of the halo. Row 5: one_site_edge one site short of the core edge.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gaps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 96000 68040 ) ;
ROW ROW_0 FolioHvSite 0 0 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_1 FolioHvSite 0 7560 FS DO 200 BY 1 STEP 480 0 ;
ROW ROW_2 FolioHvSite 0 15120 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_3 FolioHvSite 0 22680 FS DO 200 BY 1 STEP 480 0 ;
ROW ROW_4 FolioHvSite 0 30240 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_5 FolioHvSite 0 37800 FS DO 200 BY 1 STEP 480 0 ;
ROW ROW_6 FolioHvSite 0 45360 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_7 FolioHvSite 0 52920 FS DO 200 BY 1 STEP 480 0 ;
ROW ROW_8 FolioHvSite 0 60480 N DO 200 BY 1 STEP 480 0 ;
COMPONENTS 13 ;
    - gap_0 INV_X4 + FIXED ( 0 0 ) N ;
    - gap_1 INV_X4 + FIXED ( 3840 0 ) N ;
    - gap_2 INV_X4 + FIXED ( 8160 0 ) N ;
    - gap_3 INV_X4 + FIXED ( 12960 0 ) N ;
    - gap_4 INV_X4 + FIXED ( 18240 0 ) N ;
    - gap_5 INV_X4 + FIXED ( 24000 0 ) N ;
    - gap_6 INV_X4 + FIXED ( 30240 0 ) N ;
    - row1_a INV_X4 + FIXED ( 0 7560 ) FS ;
    - one_site_1 INV_X4 + PLACED ( 3360 7560 ) FS ;
    - drv OUTDRV_S_16MA + FIXED ( 9600 22680 ) N ;
    - at_halo INV_X4 + PLACED ( 91200 22680 ) FS ;
    - one_site_halo INV_X4 + PLACED ( 4320 30240 ) N ;
    - one_site_edge INV_X4 + PLACED ( 92640 37800 ) FS ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
