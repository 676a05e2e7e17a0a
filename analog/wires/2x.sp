.param wscale=2
