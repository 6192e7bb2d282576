# gums_dffr_1.lef    Test case: LEF abstract reduced to its size
VERSION 5.7 ;
MACRO gums_dffr_1
  CLASS CORE ;
  FOREIGN gums_dffr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END gums_dffr_1
END LIBRARY
