MACRO nokit_a
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END nokit_a
MACRO nokit_garbled
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END nokit_garbled
MACRO nokit_twice
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 1.840 BY 2.720 ;
END nokit_twice
MACRO nokit_open
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
