# exvalo_site site, written by exvalo layout from the template
VERSION 5.8 ;

SITE exvalo_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END exvalo_site

END LIBRARY
