* The bench reference at its nominal value, for the configurations whose corners do not set it
.param iref=1m
