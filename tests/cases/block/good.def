VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sampler8_pnr ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 134400 50400 ) ;
ROW ROW_0 sds_site 4800 8400 N DO 260 BY 1 STEP 480 0 ;
ROW ROW_1 sds_site 4800 16800 FS DO 260 BY 1 STEP 480 0 ;
ROW ROW_2 sds_site 4800 25200 N DO 260 BY 1 STEP 480 0 ;
ROW ROW_3 sds_site 4800 33600 FS DO 260 BY 1 STEP 480 0 ;
VIAS 1 ;
    - via1_2_400_600_1_1_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 205 105 50  ;
END VIAS
COMPONENTS 56 ;
    - clock_0 sds_clock_delay + FIXED ( 6720 16800 ) FS ;
    - clock_1 sds_clock_delay + FIXED ( 20160 16800 ) FS ;
    - clock_2 sds_clock_delay + FIXED ( 33600 16800 ) FS ;
    - clock_3 sds_clock_delay + FIXED ( 47040 16800 ) FS ;
    - clock_4 sds_clock_delay + FIXED ( 60480 16800 ) FS ;
    - clock_5 sds_clock_delay + FIXED ( 73920 16800 ) FS ;
    - clock_6 sds_clock_delay + FIXED ( 87360 16800 ) FS ;
    - clock_7 sds_clock_delay + FIXED ( 100800 16800 ) FS ;
    - clock_8 sds_clock_delay + FIXED ( 114240 16800 ) FS ;
    - data_0 sds_data_delay + FIXED ( 6720 33600 ) FS ;
    - data_1 sds_data_delay + FIXED ( 20160 33600 ) FS ;
    - data_2 sds_data_delay + FIXED ( 33600 33600 ) FS ;
    - data_3 sds_data_delay + FIXED ( 47040 33600 ) FS ;
    - data_4 sds_data_delay + FIXED ( 60480 33600 ) FS ;
    - data_5 sds_data_delay + FIXED ( 73920 33600 ) FS ;
    - data_6 sds_data_delay + FIXED ( 87360 33600 ) FS ;
    - data_7 sds_data_delay + FIXED ( 100800 33600 ) FS ;
    - data_8 sds_data_delay + FIXED ( 114240 33600 ) FS ;
    - deskew_0 sds_deskew_latch + FIXED ( 6720 8400 ) N ;
    - deskew_1 sds_deskew_latch + FIXED ( 20160 8400 ) N ;
    - deskew_2 sds_deskew_latch + FIXED ( 33600 8400 ) N ;
    - deskew_3 sds_deskew_latch + FIXED ( 47040 8400 ) N ;
    - deskew_4 sds_deskew_latch + FIXED ( 60480 8400 ) N ;
    - deskew_5 sds_deskew_latch + FIXED ( 73920 8400 ) N ;
    - deskew_6 sds_deskew_latch + FIXED ( 87360 8400 ) N ;
    - deskew_7 sds_deskew_latch + FIXED ( 100800 8400 ) N ;
    - sample_0 sds_sample_latch + FIXED ( 6720 25200 ) N ;
    - sample_1 sds_sample_latch + FIXED ( 20160 25200 ) N ;
    - sample_2 sds_sample_latch + FIXED ( 33600 25200 ) N ;
    - sample_3 sds_sample_latch + FIXED ( 47040 25200 ) N ;
    - sample_4 sds_sample_latch + FIXED ( 60480 25200 ) N ;
    - sample_5 sds_sample_latch + FIXED ( 73920 25200 ) N ;
    - sample_6 sds_sample_latch + FIXED ( 87360 25200 ) N ;
    - sample_7 sds_sample_latch + FIXED ( 100800 25200 ) N ;
    - tap_clock_left sds_tap + FIXED ( 4800 16800 ) FS ;
    - tap_clock_right sds_tap + FIXED ( 127680 16800 ) FS ;
    - tap_data_left sds_tap + FIXED ( 4800 33600 ) FS ;
    - tap_data_right sds_tap + FIXED ( 127680 33600 ) FS ;
    - tap_deskew_fill_0 sds_tap + FIXED ( 114240 8400 ) N ;
    - tap_deskew_fill_1 sds_tap + FIXED ( 116160 8400 ) N ;
    - tap_deskew_fill_2 sds_tap + FIXED ( 118080 8400 ) N ;
    - tap_deskew_fill_3 sds_tap + FIXED ( 120000 8400 ) N ;
    - tap_deskew_fill_4 sds_tap + FIXED ( 121920 8400 ) N ;
    - tap_deskew_fill_5 sds_tap + FIXED ( 123840 8400 ) N ;
    - tap_deskew_fill_6 sds_tap + FIXED ( 125760 8400 ) N ;
    - tap_deskew_left sds_tap + FIXED ( 4800 8400 ) N ;
    - tap_deskew_right sds_tap + FIXED ( 127680 8400 ) N ;
    - tap_sample_fill_0 sds_tap + FIXED ( 114240 25200 ) N ;
    - tap_sample_fill_1 sds_tap + FIXED ( 116160 25200 ) N ;
    - tap_sample_fill_2 sds_tap + FIXED ( 118080 25200 ) N ;
    - tap_sample_fill_3 sds_tap + FIXED ( 120000 25200 ) N ;
    - tap_sample_fill_4 sds_tap + FIXED ( 121920 25200 ) N ;
    - tap_sample_fill_5 sds_tap + FIXED ( 123840 25200 ) N ;
    - tap_sample_fill_6 sds_tap + FIXED ( 125760 25200 ) N ;
    - tap_sample_left sds_tap + FIXED ( 4800 25200 ) N ;
    - tap_sample_right sds_tap + FIXED ( 127680 25200 ) N ;
END COMPONENTS
PINS 1 ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -400 -100 ) ( 400 100 )
        + FIXED ( 400 21840 ) N ;
END PINS
NETS 40 ;
    - CLK ( PIN CLK ) ( clock_0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ) ;
    - D ( PIN D ) ( data_0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 480 39060 0 ) ( 7680 * 0 ) ;
    - D_N ( PIN D_N ) ( data_0 A_N ) + USE SIGNAL
      + ROUTED Metal3 ( 480 38220 0 ) ( 8640 * 0 ) ;
    - Q[0] ( PIN Q[0] ) ( deskew_0 Q ) + USE SIGNAL
      + ROUTED Metal4 ( 13440 420 0 ) ( * 11340 )
      NEW Metal3 ( 13440 11340 ) ( 14160 * 0 )
      NEW Metal3 ( 13440 11340 ) Via3_XY ;
    - Q[1] ( PIN Q[1] ) ( deskew_1 Q ) + USE SIGNAL
      + ROUTED Metal4 ( 26880 420 0 ) ( * 11340 )
      NEW Metal3 ( 26880 11340 ) ( 27600 * 0 )
      NEW Metal3 ( 26880 11340 ) Via3_XY ;
    - Q[2] ( PIN Q[2] ) ( deskew_2 Q ) + USE SIGNAL
      + ROUTED Metal4 ( 40320 420 0 ) ( * 11340 )
      NEW Metal3 ( 40320 11340 ) ( 41040 * 0 )
      NEW Metal3 ( 40320 11340 ) Via3_XY ;
    - Q[3] ( PIN Q[3] ) ( deskew_3 Q ) + USE SIGNAL
      + ROUTED Metal4 ( 53760 420 0 ) ( * 11340 )
      NEW Metal3 ( 53760 11340 ) ( 54480 * 0 )
      NEW Metal3 ( 53760 11340 ) Via3_XY ;
    - Q[4] ( PIN Q[4] ) ( sample_4 Q ) ( deskew_4 D ) + USE SIGNAL
      + ROUTED Metal3 ( 64560 11340 0 ) ( 64800 * )
      NEW Metal3 ( 64800 11340 ) ( * 12180 )
      NEW Metal3 ( 69600 12180 ) Via3_XY
      NEW Metal3 ( 67200 12180 ) RECT ( -570 -100 0 100 ) ;
    - Q[5] ( PIN Q[5] ) ( sample_5 Q ) ( deskew_5 D ) + USE SIGNAL
      + ROUTED Metal3 ( 78000 11340 0 ) ( 78240 * )
      NEW Metal3 ( 78240 11340 ) ( * 12180 )
      NEW Metal3 ( 83040 12180 ) Via3_XY
      NEW Metal3 ( 80640 12180 ) RECT ( -570 -100 0 100 ) ;
    - Q[6] ( PIN Q[6] ) ( sample_6 Q ) ( deskew_6 D ) + USE SIGNAL
      + ROUTED Metal3 ( 91440 11340 0 ) ( 91680 * )
      NEW Metal3 ( 91680 11340 ) ( * 12180 )
      NEW Metal3 ( 96480 12180 ) Via3_XY
      NEW Metal3 ( 94080 12180 ) RECT ( -570 -100 0 100 ) ;
    - Q[7] ( PIN Q[7] ) ( sample_7 Q ) ( deskew_7 D ) + USE SIGNAL
      + ROUTED Metal3 ( 104880 11340 0 ) ( 107520 * )
      NEW Metal4 ( 107520 11340 ) ( * 27300 )
      NEW Metal3 ( 107520 11340 ) Via3_XY ;
    - VCTRL ( PIN VCTRL ) ( clock_8 VCTRL ) ( clock_7 VCTRL ) ( clock_6 VCTRL ) ( clock_5 VCTRL ) ( clock_4 VCTRL ) ( clock_3 VCTRL )
      ( clock_2 VCTRL ) ( clock_1 VCTRL ) ( clock_0 VCTRL ) + USE SIGNAL
      + ROUTED Metal4 ( 8160 20160 ) ( * 21000 )
      NEW Metal5 ( 400 21000 0 ) ( 8160 * )
      NEW Metal4 ( 8160 20160 ) Via4_YX
      NEW Metal5 ( 35040 20160 ) RECT ( -575 -100 0 100 ) ;
    - sampled[0] ( sample_0 Q ) ( deskew_0 D ) + USE SIGNAL
      + ROUTED Metal3 ( 10800 11340 0 ) ( 11040 * )
      NEW Metal3 ( 11040 11340 ) ( * 12180 )
      NEW Metal3 ( 15840 12180 ) Via3_XY ;
    - sampled[1] ( sample_1 Q ) ( deskew_1 D ) + USE SIGNAL
      + ROUTED Metal3 ( 24240 11340 0 ) ( 24960 * )
      NEW Metal4 ( 24960 11340 ) ( * 27300 )
      NEW Metal3 ( 24960 11340 ) Via3_XY ;
    - sampled[2] ( sample_2 Q ) ( deskew_2 D ) + USE SIGNAL
      + ROUTED Metal3 ( 37680 11340 0 ) ( 37920 * )
      NEW Metal3 ( 37920 11340 ) ( * 12180 )
      NEW Metal3 ( 43200 12180 ) Via3_XY ;
    - sampled[3] ( sample_3 Q ) ( deskew_3 D ) + USE SIGNAL
      + ROUTED Metal3 ( 51120 11340 0 ) ( 51360 * )
      NEW Metal3 ( 51360 11340 ) ( * 12180 )
      NEW Metal3 ( 58560 12180 ) Via3_XY ;
    - tap_ck[0] ( sample_0 CK ) ( deskew_0 CK ) ( clock_1 A ) ( clock_0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 8400 28560 0 ) ( 9600 * )
      NEW Metal4 ( 9600 12180 ) ( * 28560 )
      NEW Metal3 ( 9600 28560 ) Via3_XY
      NEW Metal4 ( 9600 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[1] ( sample_1 CK ) ( deskew_1 CK ) ( clock_2 A ) ( clock_1 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 21840 28560 0 ) ( 23040 * )
      NEW Metal4 ( 23040 12180 ) ( * 28560 )
      NEW Metal3 ( 23040 28560 ) Via3_XY
      NEW Metal4 ( 23040 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[2] ( sample_2 CK ) ( deskew_2 CK ) ( clock_3 A ) ( clock_2 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 34080 11760 ) ( * 22680 )
      NEW Metal3 ( 34080 11760 ) ( 35280 * 0 )
      NEW Metal3 ( 34080 22680 ) Via3_XY
      NEW Metal3 ( 35520 22680 ) RECT ( -570 -100 0 100 ) ;
    - tap_ck[3] ( sample_3 CK ) ( deskew_3 CK ) ( clock_4 A ) ( clock_3 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 48720 28560 0 ) ( 49920 * )
      NEW Metal4 ( 49920 12180 ) ( * 28560 )
      NEW Metal3 ( 49920 28560 ) Via3_XY
      NEW Metal4 ( 49920 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[4] ( sample_4 CK ) ( deskew_4 CK ) ( clock_5 A ) ( clock_4 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 62160 28560 0 ) ( 63360 * )
      NEW Metal4 ( 63360 12180 ) ( * 28560 )
      NEW Metal3 ( 63360 28560 ) Via3_XY
      NEW Metal4 ( 63360 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[5] ( sample_5 CK ) ( deskew_5 CK ) ( clock_6 A ) ( clock_5 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 75600 28560 0 ) ( 76800 * )
      NEW Metal4 ( 76800 12180 ) ( * 28560 )
      NEW Metal3 ( 76800 28560 ) Via3_XY
      NEW Metal4 ( 76800 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[6] ( sample_6 CK ) ( deskew_6 CK ) ( clock_7 A ) ( clock_6 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 89040 28560 0 ) ( 90240 * )
      NEW Metal4 ( 90240 12180 ) ( * 28560 )
      NEW Metal3 ( 90240 28560 ) Via3_XY
      NEW Metal4 ( 90240 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_ck[7] ( sample_7 CK ) ( deskew_7 CK ) ( clock_8 A ) ( clock_7 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 102480 28560 0 ) ( 103680 * )
      NEW Metal4 ( 103680 12180 ) ( * 28560 )
      NEW Metal3 ( 103680 28560 ) Via3_XY
      NEW Metal4 ( 103680 21840 ) RECT ( -100 -575 100 0 ) ;
    - tap_d[0] ( sample_0 D ) ( data_1 A ) ( data_0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 13920 28140 0 ) ( 14880 * )
      NEW Metal3 ( 17760 39060 0 ) ( 21120 * 0 )
      NEW Metal3 ( 14880 28140 ) Via3_XY ;
    - tap_d[1] ( sample_1 D ) ( data_2 A ) ( data_1 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 27360 28140 0 ) ( 28800 * )
      NEW Metal3 ( 31200 39060 0 ) ( 34560 * 0 )
      NEW Metal3 ( 28800 28140 ) Via3_XY ;
    - tap_d[2] ( sample_2 D ) ( data_3 A ) ( data_2 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 40800 28140 0 ) ( 41760 * )
      NEW Metal3 ( 44640 39060 0 ) ( 48000 * 0 )
      NEW Metal3 ( 41760 28140 ) Via3_XY ;
    - tap_d[3] ( sample_3 D ) ( data_4 A ) ( data_3 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 54240 28140 0 ) ( 55200 * )
      NEW Metal3 ( 58080 39060 0 ) ( 61440 * 0 )
      NEW Metal3 ( 55200 28140 ) Via3_XY ;
    - tap_d[4] ( sample_4 D ) ( data_5 A ) ( data_4 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 67680 28140 0 ) ( 68640 * )
      NEW Metal3 ( 71520 39060 0 ) ( 74880 * 0 )
      NEW Metal3 ( 68640 28140 ) Via3_XY ;
    - tap_d[5] ( sample_5 D ) ( data_6 A ) ( data_5 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 81120 28140 0 ) ( 82080 * )
      NEW Metal4 ( 82080 28140 ) ( * 39060 )
      NEW Metal3 ( 82080 28140 ) Via3_XY ;
    - tap_d[6] ( sample_6 D ) ( data_7 A ) ( data_6 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 94560 28140 0 ) ( 95520 * )
      NEW Metal3 ( 98400 39060 0 ) ( 101760 * 0 )
      NEW Metal3 ( 95520 28140 ) Via3_XY ;
    - tap_d[7] ( sample_7 D ) ( data_8 A ) ( data_7 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 108000 28140 0 ) ( 108960 * )
      NEW Metal3 ( 111840 39060 0 ) ( 115200 * 0 )
      NEW Metal3 ( 108960 28140 ) Via3_XY ;
    - tap_d_n[0] ( sample_0 D_N ) ( data_1 A_N ) ( data_0 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 13200 28980 0 ) ( 14400 * )
      NEW Metal3 ( 18720 38220 0 ) ( 22080 * 0 )
      NEW Metal3 ( 14400 28980 ) Via3_XY ;
    - tap_d_n[1] ( sample_1 D_N ) ( data_2 A_N ) ( data_1 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 26640 28980 ) ( * 29400 )
      NEW Metal4 ( 26640 29400 ) ( 26880 * )
      NEW Metal3 ( 26640 28980 ) Via3_YY ;
    - tap_d_n[2] ( sample_2 D_N ) ( data_3 A_N ) ( data_2 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 40080 28980 ) ( * 29400 )
      NEW Metal4 ( 40080 29400 ) ( 40320 * )
      NEW Metal3 ( 40080 28980 ) Via3_YY ;
    - tap_d_n[3] ( sample_3 D_N ) ( data_4 A_N ) ( data_3 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 53520 28980 ) ( * 29400 )
      NEW Metal4 ( 53520 29400 ) ( 53760 * )
      NEW Metal3 ( 53520 28980 ) Via3_YY ;
    - tap_d_n[4] ( sample_4 D_N ) ( data_5 A_N ) ( data_4 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 66960 28980 ) ( * 29400 )
      NEW Metal4 ( 66960 29400 ) ( 67200 * )
      NEW Metal3 ( 66960 28980 ) Via3_YY ;
    - tap_d_n[5] ( sample_5 D_N ) ( data_6 A_N ) ( data_5 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 80400 28980 ) ( * 29400 )
      NEW Metal4 ( 80400 29400 ) ( 80640 * )
      NEW Metal3 ( 80400 28980 ) Via3_YY ;
    - tap_d_n[6] ( sample_6 D_N ) ( data_7 A_N ) ( data_6 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 93840 28980 ) ( * 29400 )
      NEW Metal4 ( 93840 29400 ) ( 94080 * )
      NEW Metal3 ( 93840 28980 ) Via3_YY ;
    - tap_d_n[7] ( sample_7 D_N ) ( data_8 A_N ) ( data_7 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 107280 28980 0 ) ( 108000 * )
      NEW Metal3 ( 112800 38220 0 ) ( 116160 * 0 )
      NEW Metal3 ( 108000 28980 ) Via3_XY ;
END NETS
END DESIGN
