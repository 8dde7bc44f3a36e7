MACRO garbled
  CLASS CORE ;
  SIZE 24.96 3.780 ;
END garbled
