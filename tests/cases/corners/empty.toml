# corner reader case: no corner tables
kind = "cells"

[[spec]]
name = "only"
max = 2
