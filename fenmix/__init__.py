"""Fenmix mixer tools."""
