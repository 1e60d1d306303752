[kit]
name = "ihp-sg13g2"
json = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[rule.Cnt_a
source = "json"
value = 0.16
