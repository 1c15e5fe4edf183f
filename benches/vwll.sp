* word-line idle supply
* The design's nominal, moved at each corner by vwll_delta.
.param vwll_nominal=0.22 $ a stored 0 holds at fs, 0 C and the low end, and 256 stored 1s leak about 0.7 uA at tt, 85 C and the high end
.param vwll={vwll_nominal+vwll_delta}
