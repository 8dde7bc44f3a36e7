# A LEF file without a MACRO.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
END LIBRARY
