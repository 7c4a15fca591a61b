VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# pin A can take a Via1 only at x = 1.92 on track 1.26, between two Metal1 fences M1.b from its landing

# Metal3 free for exactly 1.14 um around x = 1.92
MACRO window_exact
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN window_exact 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.180 2.000 1.340 ;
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
      RECT 1.435 1.180 1.595 1.340 ;
      RECT 2.245 1.180 2.405 1.340 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 1.350 1.360 ;
      RECT 2.490 1.160 3.840 1.360 ;
      RECT 0.000 0.740 3.840 0.940 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END window_exact

# one grid step less: 1.135 um
MACRO window_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN window_short 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.180 2.000 1.340 ;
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
      RECT 1.435 1.180 1.595 1.340 ;
      RECT 2.245 1.180 2.405 1.340 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 1.350 1.360 ;
      RECT 2.485 1.160 3.840 1.360 ;
      RECT 0.000 0.740 3.840 0.940 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END window_short

# the 1.14 um window holds a piece of another net's Metal3
MACRO window_covered
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN window_covered 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.180 2.000 1.340 ;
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
      RECT 1.435 1.180 1.595 1.340 ;
      RECT 2.245 1.180 2.405 1.340 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 1.350 1.360 ;
      RECT 2.490 1.160 3.840 1.360 ;
      RECT 1.800 1.160 2.040 1.360 ;
      RECT 0.000 0.740 3.840 0.940 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END window_covered

END LIBRARY
