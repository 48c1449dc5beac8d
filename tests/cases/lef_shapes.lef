# LEF case: two macros with an origin, polygons, two ports to a pin and blocks passed over
VERSION 5.7 ;
  NAMESCASESENSITIVE ON ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
PROPERTYDEFINITIONS
  MACRO LEFview STRING ;
END PROPERTYDEFINITIONS
SITE core_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END core_site

MACRO shifted
  CLASS CORE WELLTAP ;
  FOREIGN shifted ;
  ORIGIN 0.100 0.200 ;
  SIZE 1.000 BY 2.000 ;
  SYMMETRY X Y ;
  SITE core_site ;
  PIN A
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    ANTENNAPARTIALMETALAREA 0.0289 LAYER met1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNADIFFAREA 0.1 ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.170 ;
        POLYGON 0.3 0.3 0.6 0.3 0.6 0.9 0.45 0.9 0.45 0.6 0.3 0.6 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.170 0.170 ;
        RECT 0.100 0.000 0.340 0.170 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT -0.1 -0.2 0.9 1.8 ;
    LAYER li1 ;
      POLYGON
        0.7 0.3 0.8 0.3
        0.8 0.5 0.7 0.5
        0.7 0.3 ;
  END
  PROPERTY LEFview "TRUE" ;
END shifted

MACRO bare
  PIN B
    PORT
      LAYER met2 ;
        RECT 1.0e-1 .2 0.5 0.70 ;
    END
  END B
END bare
END LIBRARY
