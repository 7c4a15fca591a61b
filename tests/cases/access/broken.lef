VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# abstracts that the check cannot read

# pin A has a port but no shape
MACRO no_shape
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN no_shape 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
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
END no_shape

# a RECT with three numbers
MACRO garbled
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garbled 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.180 2.000 ;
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
END garbled

# a POLYGON, which the check does not read
MACRO polygon
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN polygon 0 0 ;
  SIZE 3.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE bs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.84 1.18 2.00 1.18 2.00 1.34 ;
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
END polygon

# no SIZE
MACRO no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN no_size 0 0 ;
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
END no_size

END LIBRARY
