# A macro without signal pins, for tests/test_pin_access.tcl.
VERSION 5.7 ;
MACRO arc_mx2i_1
  CLASS CORE ;
  SIZE 4.800 BY 3.780 ;
END arc_mx2i_1
END LIBRARY
