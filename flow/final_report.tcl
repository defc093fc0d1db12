# constraints in force, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_session.sdc
