# a configuration with a line that is no key and value
kind = "analog"
[[corner]]
name = "tt"
process tt
