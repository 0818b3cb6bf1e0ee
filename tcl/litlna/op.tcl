namespace eval lit::op {}
