[[cell]]
name = "pump"
