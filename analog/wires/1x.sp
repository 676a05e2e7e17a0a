.param wscale=1
