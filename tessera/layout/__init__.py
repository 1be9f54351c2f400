# tessera-cml layout generators
