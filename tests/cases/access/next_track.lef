VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# pin A can take a Via1 only at x = 1.92 on track 1.68, between two Metal1 fences M1.b from its landing,
# under 1.14 um of free Metal3; its Metal2 landing (1.58 to 1.78) lies below a Metal2 wire on the next track

# another net's Metal2 on track 2.09, exactly Mn.b above the landing
MACRO next_track_at_space
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN next_track_at_space 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.600 2.000 1.760 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 3.840 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.435 1.600 1.595 1.760 ;
      RECT 2.245 1.600 2.405 1.760 ;
    LAYER Metal2 ;
      RECT 0.000 1.990 3.840 2.190 ;
    LAYER Metal3 ;
      RECT 0.000 1.580 1.350 1.780 ;
      RECT 2.490 1.580 3.840 1.780 ;
      RECT 0.000 1.160 3.840 1.360 ;
      RECT 0.000 2.000 3.840 2.200 ;
  END
END next_track_at_space

# the same wire on 2.08, the Metal2 track before design review U5: one grid step inside Mn.b
MACRO next_track_inside
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN next_track_inside 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.600 2.000 1.760 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 3.840 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.435 1.600 1.595 1.760 ;
      RECT 2.245 1.600 2.405 1.760 ;
    LAYER Metal2 ;
      RECT 0.000 1.980 3.840 2.180 ;
    LAYER Metal3 ;
      RECT 0.000 1.580 1.350 1.780 ;
      RECT 2.490 1.580 3.840 1.780 ;
      RECT 0.000 1.160 3.840 1.360 ;
      RECT 0.000 2.000 3.840 2.200 ;
  END
END next_track_inside

# pin A's own Metal2 on 2.08, apart from the landing and one grid step inside Mn.b
MACRO own_next_track_inside
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN own_next_track_inside 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.600 2.000 1.760 ;
      LAYER Metal2 ;
        RECT 0.000 1.980 3.840 2.180 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 3.840 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.435 1.600 1.595 1.760 ;
      RECT 2.245 1.600 2.405 1.760 ;
    LAYER Metal3 ;
      RECT 0.000 1.580 1.350 1.780 ;
      RECT 2.490 1.580 3.840 1.780 ;
      RECT 0.000 1.160 3.840 1.360 ;
      RECT 0.000 2.000 3.840 2.200 ;
  END
END own_next_track_inside

END LIBRARY
