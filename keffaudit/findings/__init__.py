"""Findings: error tables, summaries and plots."""
