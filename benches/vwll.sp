* word-line idle supply
* The design's nominal, moved at each corner by vwll_delta.
.param vwll_nominal=0.2
.param vwll={vwll_nominal+vwll_delta}
