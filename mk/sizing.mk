# SIZING TABLES
.PHONY: tables
tables:
	python3 sizing/gen_tables.py
