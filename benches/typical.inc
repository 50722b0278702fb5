* Typical trim code
* This code centres f0 at tt, and the filter starts from it before any trim.
.param code=34
