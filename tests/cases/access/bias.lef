VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# full-width bias tracks on Metal2 with Metal3 over part of the cell

# VRFN's Metal3 track is free from x = 2.21 to the cell's side
MACRO bias_free
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bias_free 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN VRFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.340 3.840 0.540 ;
    END
  END VRFN
  PIN VRFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.400 3.840 2.600 ;
    END
  END VRFP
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
    LAYER Metal3 ;
      RECT 0.000 0.320 2.000 0.520 ;
  END
END bias_free

# Metal3 covers VRFN's track over the whole cell
MACRO bias_covered
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bias_covered 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN VRFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.340 3.840 0.540 ;
    END
  END VRFN
  PIN VRFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.400 3.840 2.600 ;
    END
  END VRFP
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
    LAYER Metal3 ;
      RECT 0.000 0.320 3.840 0.520 ;
  END
END bias_covered

# a full Metal3 wire on track 0.84 comes 0.20 um from the stack's Metal3 on VRFN
MACRO bias_beside_wire
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bias_beside_wire 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN VRFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.340 3.840 0.540 ;
    END
  END VRFN
  PIN VRFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.400 3.840 2.600 ;
    END
  END VRFP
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
    LAYER Metal3 ;
      RECT 0.000 0.740 3.840 0.940 ;
  END
END bias_beside_wire

END LIBRARY
