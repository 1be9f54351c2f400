# tessera-cml cell library
