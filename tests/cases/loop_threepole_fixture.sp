xdut out threepole
