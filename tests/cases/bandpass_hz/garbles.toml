# Garbled copies of the row bandpass.coefficients of spec/cuquad.toml (see README.md).

[[garble]]
id = "published_missing"
old = '''published = [0.241, 0.0949, 0.877]
'''
new = ""
expect = "has no `published` entry"

[[garble]]
id = "published_empty"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = []"
expect = "published: empty list"

[[garble]]
id = "published_two_numbers"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, 0.0949]"
expect = "holds 2 numbers"

[[garble]]
id = "published_four_numbers"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, 0.0949, 0.877, 0.877]"
expect = "holds 4 numbers"

[[garble]]
id = "published_strings"
old = "published = [0.241, 0.0949, 0.877]"
new = 'published = ["0.241", "0.0949", "0.877"]'
expect = "is not a list of finite numbers"

[[garble]]
id = "published_one_string"
old = "published = [0.241, 0.0949, 0.877]"
new = 'published = "0.241, 0.0949, 0.877"'
expect = "is not a list"

[[garble]]
id = "published_nan"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, nan, 0.877]"
expect = "is not a list of finite numbers"

[[garble]]
id = "published_inf"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, 0.0949, inf]"
expect = "is not a list of finite numbers"

[[garble]]
id = "published_zero"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, 0.0, 0.877]"
expect = "published a1 = 0.0 is not a number above zero"

[[garble]]
id = "published_negative"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [-0.241, 0.0949, 0.877]"
expect = "published g = -0.241 is not a number above zero"

[[garble]]
id = "published_key_misspelt"
old = "published = [0.241, 0.0949, 0.877]"
new = "publshed = [0.241, 0.0949, 0.877]"
expect = "unknown keys ['publshed']"

[[garble]]
id = "published_line_cut"
old = "published = [0.241, 0.0949, 0.877]"
new = "published = [0.241, 0.0949,"
expect = "not parseable TOML"

[[garble]]
id = "row_missing"
old = 'id = "bandpass.coefficients"'
new = 'id = "bandpass.coefficientz"'
expect = "no row bandpass.coefficients"

[[garble]]
id = "row_not_a_report"
old = '''id = "bandpass.coefficients"
kind = "report"'''
new = '''id = "bandpass.coefficients"
kind = "capability"'''
expect = "is a capability row, not a report row"
