VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE unithd
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0 BY 2.72 ;
END unithd

SITE unithddbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 5.44 ;
END unithddbl

END LIBRARY
