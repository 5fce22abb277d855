# Not TOML: an unclosed table header.
[[spec
name = "noise"
