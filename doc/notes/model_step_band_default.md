# A step run searched for a band it had been given

`rqs_model step` took its band as `setup.band.value_or(centre_band(params))`. value_or evaluates
its argument first, so the centre band was searched even when `--band` was given. On a whole
parameter file that only costs a search; on the loop bench's step file, which holds one band, the
search read band 0 and the run stopped with "band 0 is not in the step file" although `--band 9`
was given (synthetic step file, tests/cases/model).

Fix: the band is taken from the setup when present, and searched for only when absent
(model/runs.cpp). The model's tests run a step file with and without `--band`: with it the
corrections equal those of the whole file at the same band and code, and without it the run
stops, since a step file has no search.
