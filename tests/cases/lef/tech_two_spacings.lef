VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  WIDTH		0.20 ;
  SPACING 0.25 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.21    0.21
  WIDTH 0.39        0.21    0.24 ;
END Metal2

LAYER TopMetal2
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  WIDTH		2 ;
  SPACING 2 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00   50.00
  WIDTH 0.00         2.5    2.5
  WIDTH 5.00         2.5    5.0 ;
END TopMetal2

END LIBRARY
