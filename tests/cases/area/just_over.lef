MACRO over
  CLASS CORE ;
  SIZE 24.962 BY 3.780 ;
END over
