# Case deck for the rule table reader

drc_rules = get_drc_values(logger)

# drc_rules['Default_only'] is named in a comment, which is not a use
