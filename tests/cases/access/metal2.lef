VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# pin A as in window.lef, with another net's Metal2 right of its Metal2 landing (1.775 to 2.065)

# Metal2 exactly Mn.b from the landing
MACRO metal2_at_space
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN metal2_at_space 0 0 ;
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
    LAYER Metal2 ;
      RECT 2.275 1.160 2.800 1.360 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 1.350 1.360 ;
      RECT 2.490 1.160 3.840 1.360 ;
      RECT 0.000 0.740 3.840 0.940 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END metal2_at_space

# one grid step closer
MACRO metal2_inside_space
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN metal2_inside_space 0 0 ;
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
    LAYER Metal2 ;
      RECT 2.270 1.160 2.800 1.360 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 1.350 1.360 ;
      RECT 2.490 1.160 3.840 1.360 ;
      RECT 0.000 0.740 3.840 0.940 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END metal2_inside_space

END LIBRARY
