# A spec file that is not parseable TOML: an unclosed table header and a bare word.
[supply
vdd_nominal = 1.2
this line is not toml
